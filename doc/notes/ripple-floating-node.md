# Ripple stage lost its state through a floating node

The first TSPC build of the ripple counter had keepers on qb in every stage and on b in stages 1 and 2. In the ripple bench at ss_hot, 110 C and 0.665 V (schematic, run outside sign-off), it counted 289 against 285 ring cycles. q2 toggled once more 32 ns after the gate had closed, with no edge on q1.

The last q1 fall of the window had left stage 2's clock high, with qb low and node a low. With the clock high, a is driven by nothing: its pull-up pair is off at the clocked PMOS and its NMOS is off because qb is low. The off PMOS leaked a up until it turned on the evaluating NMOS, b discharged against its keeper, and qb rose. The other points run then held, because at them the window ended in a state where a is driven.

In a toggling stage a is always low while the clock is high, so stages 1 and 2 now hold a low with an NMOS pair gated by the clock and by a sensing inverter on a. The pair is on only when a is already low, so it never fights the evaluation. At the same point the count then read 285 against 285.
