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
- `circuit_no_fold.patch`: a deliberate test bug, applied by tests/signoff/test_xor_circuit.py to
  a COPY of dicelo/signoff/xor.py: the netlists netgen reads keep each device's own model (the
  fold of `[xor] circuit_fold` dropped). Under it, issue 36's case with its hvtp (78/44) deleted
  passes the gate; the test shows that, so the test of that copy is known to fail without the fold.
- `circuit_sizes_count.patch`: a deliberate test bug, applied the same way: a netgen match with
  property errors (the same circuit in other sizes) taken as another circuit. Under it, issue
  36's case with every diff shape 10 nm narrower on each long side passes the gate.
- `circuit_no_drop.patch`: a deliberate test bug, applied the same way: devices that conduct
  nothing are kept (`[xor] circuit_drop_shorted` and `circuit_drop_off` not applied). Under it,
  issue 36's case with a tied-off dummy nfet added (source and drain on VGND) passes the gate.
