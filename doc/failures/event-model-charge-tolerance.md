# Event model: charge test passed a wrong answer

The first charge-packet test of the event model (`tests/test_event.py`) compared the charge of one period with `pytest.approx` at a relative tolerance of 1e-9, and passed.
The integral step that followed from the same charge was then off by 4e-8 V, which showed that the charge itself was off by 1e-5 of its value.
The default absolute tolerance of `pytest.approx` is 1e-12, far above a packet of 6e-14 C, so the charge comparison could never fail.
The model was right. The expected value had used the pump current at the starting `vctrl` for the whole pulse, while the model evaluates each piece at the `vctrl` it starts from (the UP-only piece moves `vctrl` by 80 mV before the overlap).
Every comparison in coulombs or seconds now sets `abs=0` or a tolerance in its own unit, and the expected charge is built piece by piece.
