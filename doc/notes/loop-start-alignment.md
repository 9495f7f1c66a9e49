# The transistor run started 900 ps off

The first transistor run of the whole core took its start from the tuning run's operating point, which has the ring supply at the ring's metastable level (0.167 V at tt). The ring started slowly from there, so the divider's first period was about 0.9 ns long and the loop saw a 900 ps step instead of 5 ps.

The run now starts the ring supply at the lock point, holds the divider for 20 ns and sets the reference from the feedback edges after the release. A separate alignment run at another time step gave a ring phase a few picoseconds off the real run's, so the alignment is made inside the run itself. ngspice stops at the first feedback edge after the release, and the control script then starts the reference and schedules the pump enable. The bench checks the reference source's first edge against the waveform before it reads any figure.
