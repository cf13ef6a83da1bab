# XOR gate test inputs (tests/signoff/test_xor.py)

- `four_layer_verdict.patch`: a deliberate test bug, applied by the test to a COPY of
  dicelo/signoff/xor.py: the verdict before issue 28 (equal only when diff, poly, li1 and met1
  all match). Under it, issue 28's case (tests/fixtures/c-xor-kit-copy/) passes the gate; the test
  shows that, so the case's tests are known to fail on that verdict.
- `one_alignment.patch`: a deliberate test bug, applied by the test to a COPY of
  dicelo/signoff/xor.py: our cell and each kit cell aligned by their abutment box alone (the
  shape alignment dropped). Under it, issue 28's li1 copy with its areaid.sc box enlarged,
  removed or replaced, or with its shapes moved against the box, passes the gate; the test shows
  that, so the tests of those copies are known to fail without the shape alignment.
