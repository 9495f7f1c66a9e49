# Block models

The real-number SystemVerilog models of the blocks and the Python noise budget are placed here. They are not written yet, and they stand on the open list in signoff/pending.
