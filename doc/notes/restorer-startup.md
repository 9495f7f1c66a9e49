# Restorer duty read 38 % after a cold start

The first restorer testbench started with `uic`, so the coupling capacitor began uncharged and the self-bias loop (time constant about 17 ns) had not settled when the duty cycle was read. The duty cycle read 38 %.

Restorer benches now start from the operating point. A bench that must start from `uic` has to allow 100 ns or more before it reads the restorer's output.
