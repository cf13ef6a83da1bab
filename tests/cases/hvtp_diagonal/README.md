# hvtp at the diagonal (issue 27)

Inputs of tests/signoff/test_hvtp_diagonal.py, beside the issue's case
(tests/fixtures/c-hvtp-diagonal/README.md):

| file | what | applied to |
|---|---|---|
| corner_hvtp.py | a trial drawing, not a bug: hvtp in both top corners of the cell's box (the first mend proposed for the issue) | a COPY of our cell's GDS |

The deliberate test bug of the test (the kit's maj3_1 with its hvtp deleted, which must fail
the arrangement) is tests/cases/damage/gds_drop_layer.py applied to a COPY of maj3_1's GDS.
