# Logic testbenches

The self-checking testbench of the control logic, closed around the block models, is placed here. It is not written yet, and it stands on the open list in signoff/pending.
