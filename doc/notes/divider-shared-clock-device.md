# Divider cell divided by four

In the cut-down TSPC 2/3 cell, one clocked PMOS at the rail was shared by both sample stages. While clk was high, a falling out linked the first sample node to the charge stored on the shared node, which rose to 0.29 V and pulled out back high, so the cell divided by four. Each sample node now has its own clocked PMOS, placed next to the node, at the cost of one device a cell.

The divider cells now in place keep a clocked device next to each node, as the note "TSPC divider cells" describes.
