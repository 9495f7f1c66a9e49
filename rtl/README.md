# Control logic

The synthesisable SystemVerilog of maistep_ctrl (sequencer, band search, pump table, lock detection and registers) is placed here. It is not written yet, and it stands on the open list in signoff/pending.
