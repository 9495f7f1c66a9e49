# Extracted kit buffers stalled the stand-in loop

The first band count with behavioural stand-ins ran for over 10 minutes of CPU without reaching 1 ns of simulated time. The control bits were driven through the kit's extracted BUFx2_ASAP7_75t_R view, whose parasitic capacitors go down to 1e-19 F. ngspice lowers the truncation tolerance for XSPICE devices, and with those tiny time constants it then took steps of a few attoseconds.

The benches now copy the buffer from the kit's schematic netlist (no parasitics) at run time. The same count then took 45 s of CPU.
