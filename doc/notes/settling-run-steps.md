# Longer steps in the settling and transistor runs stopped at the detector

The loop bench's settling run (detector, pump, DAC, bias, filter, preset and regulator on transistors, with the ring and divider fitted) steps a fixed 5 ps through 400 ns, and its transistor run (the whole core) a fixed 2 ps through about 95 ns. Between the reference edges the settling run's transistors hardly move, so a step set by the truncation error should cut it several-fold. Every form of that step that was tried stopped with "timestep too small" at some corner, so both runs keep their fixed steps.

## Settling run

The ring and divider were first kept as XSPICE models (d_osc, d_and, d_fdiv) with a largest step of 10, 20 and 50 ps. XSPICE puts a time point on every ring edge, and every run stopped with "timestep too small" and the cause unrecorded, 0.19 ns after the release at 10 and 20 ps and at 52 ns at 50 ps.

The XSPICE models were then replaced by one phase model. A node integrated the fitted ring's frequency less N x 250 MHz, and fb was a tanh edge of 8 ps (10 to 90 %) each time the ring's count since the release passed a multiple of N. The run then stopped at the first edge that entered the detector with a step over about 5 ps. A PWL source with breakpoints 10 ps apart from 40 ps before to 340 ps after every edge that the run sets (each reference edge, rising and falling, the pump's enable, the probe and the expected feedback edges) held the steps there under 4 ps. The runs below were made that way outside signoff, with the bench's own code on the header, netlist and lock point of the clean-clone CI run of commit ae4f2c6, on the schematic at the working tree of 21 December 2026.

| Corner | Run | Held period from 4 ns (ppm) | First error (ps) | peak_error_ps | settle_ns | CPU (s) |
|---|---|---|---|---|---|---|
| tt | fixed 5 ps, XSPICE (CI run) | +28.0 | 199.81 | 23.10 | 180 | 576 |
| tt | 50 ps, phase model | +35.0 | 199.52 | 23.09 | 184 | 202 |
| ss_hot | fixed 5 ps, XSPICE (CI run) | -134.4 | 198.06 | 23.11 | 164 | 514 |
| ss_hot | 50 ps, phase model | -128.5 | 197.62 | 23.48 | 172 | 210 |
| ff_cold | fixed 5 ps, XSPICE (CI run) | -25.4 | 200.51 | 32.25 | 184 | 597 |
| ff_cold | 50 ps, phase model | -13.9 | 200.21 | 32.27 | 184 | 160 |

CPU is user plus system time of the detector reset, the start and the settling run together. The figures agreed within 0.37 ps of peak error and two reference cycles of settling time, but in the bench run at ff_cold (`signoff sim signoff/maistep.toml loop --corner ff_cold -j 2`, whose lock point lay 5 uV from the CI run's) the paced run stopped again at 46.87 ns, 15 ps after a falling feedback edge, with every step there under 5.2 ps. The fixed 5 ps step of the XSPICE run has never stopped, so the bench keeps it. The singular-matrix warnings that came before these failures name internal nodes of BSIM-CMG devices (the drain node of a ring load and the thermal node of a pump device), which suggests that a Newton step outside the devices' range leaves ngspice no state to retry from.

## Transistor run

With the step set by the truncation error and a largest step of 5 ps (53 steps a cycle at 3.75 GHz), the transistor run at tt stopped at the first detector reset, 84 ps after the first reference edge, with KLU and with the default solver alike. Two PULSE sources with breakpoints 20 ps apart after each reference edge, altered in the control script as the reference is, did not change that, and the saved time points showed that ngspice took no breakpoint from them. With gear and 5 ps at ff_cold the run stopped just after the release. The run up to the first reference edge took 242 CPU seconds at 5 ps against about 370 s at 2 ps, so the longer step would have cut the run by at most a third. The run keeps its fixed 2 ps.
