# Supply wait carried the time vector into its window

The supply bench's tone run writes every vector at the end of its 70 ns wait (`wrdata ... all`), and the window starts from those values through `.ic`. A wrdata of all vectors writes the time vector twice, once as its first column and once more among the nodes, and the bench's reader kept the second as a node. Every window deck therefore carried `v(time)=7e-08`, which ngspice ignored with the warning "IC on non-existent node - time" (supply runs of the clean-clone CI run of 5e43cb9). No figure moved, because ngspice dropped the entry.

The duty bench's reader of the same kind of file already left the time vector out. Both benches now read the state through one function in benches/measure.py, which leaves out the time vector, branch currents and the models' inner nodes, and each bench then leaves out the nodes that its own sources set. The supply bench at ff_cold (`signoff sim signoff/maistep.toml supply --corner ff_cold -j 1`, schematic) and the duty bench at tt gave every figure of that CI run again, and the warning is gone. `tests/test_measure.py` and `tests/test_supply.py` hold a file with the repeated time column.
