* A circuit with no DC solution once V(a) rises past 2 ns: x would need v/1k + v^2 + 1m = 0.
* The transient stops short of its stop time ('timestep too small') under every setting: the
* engine's planted real stall (tests/test_engine.py).
V1 a 0 PWL(0 0 2n 0 2.1n 1)
R1 x 0 1k
B1 x 0 I = v(a) * (v(x)*v(x) + 1m)
C1 x 0 1f
