# Block models

Each analog block of maistep_core has a real-number model in SystemVerilog, one module in one file, named after its subcircuit in `spice/` and with the subcircuit's ports in the same order. `maistep_core.sv` joins them as `spice/maistep_core.sp` does and has the same ports, with vdd and vss as `input real` and every other port as `logic`. The models run in Icarus Verilog 13 (`iverilog -g2012`) around the real control logic. Every parameter comes from a fit file that the model bench measures at its corner. The loop's linear equations, which give bandwidth and peaking from the same fit, are in `loop.py`.

Nodes are `real` in volts and currents are `real` in amperes. Control bits and clocks are `logic`. The detector's input `ref` is a SystemVerilog keyword, so maistep_pfd writes it as the escaped name `\ref `. The models do not use vdd or vss.

## Blocks

| Model | Behaviour | How time advances |
|---|---|---|
| maistep_bias | ibias is 10 uA while en is high, else 0 | continuous assignment |
| maistep_dac | isrc is pump_up_C_a and isnk is pump_dn_C_a at code C while en is high and ibias is on, else 0 | on every change of en, ibias or the code |
| maistep_pfd | up is set on the rising edge of ref and dn on the rising edge of fb, and both are cleared pfd_reset_s after both are set | events |
| maistep_pump | while en is high, the current into vctrl is the up current while up is high less the down current while dn is high, each scaled by 1 + s (vctrl - 0.45 V), and while en is low it is pump_leak_a | on every change of an input, vctrl included |
| maistep_filter | R between vctrl and vc1, C1 on vc1, C2 on vctrl, solved exactly for a constant input current | on every change of the input current or the preset, and every 10 ps |
| maistep_preset | while en is high and ibias is on, forces vctrl and vc1, each from its own start value, towards preset_v with time constant preset_tau_s | every 10 ps while forcing, and on every change of en or ibias |
| maistep_reg | vring follows reg_gain vctrl + reg_offset_v through the second-order response (reg_wn, reg_zeta), and falls to 0 V through the same response when en is low | every 5 ps |
| maistep_ring | out toggles every half period of the bank equation at the present vring and band, and holds while vring is below 0.2 V | one event at each edge |
| maistep_restore | out follows in after restore_delay_s | events |
| maistep_buffer | out follows in after a fixed 10 ps | events |
| maistep_divider | divides clk by N = 8 + nsel, with the hold synchronised as in the transistor divider | rising clk edges |
| maistep_ripple | counts rising clk edges while the synchronised gate is open | clk, q0 and q1 edges |

The pump's slope s is the mean of b / a over the 16 codes, one for each side, because the pump does not see the code. The filter keeps the total charge q = C1 vc1 + C2 vctrl, which grows by i dt, and the difference vctrl - vc1, which relaxes with tau = R C1 C2 / (C1 + C2) towards i tau / C2. It brings its state up to the present time before every change of its input current, so the short pump pulses are integrated exactly, and the tick only publishes vctrl and vc1 to the blocks that read them.

The regulator holds its target from one tick to the next and steps the response with the exact transition over one tick, so its only error is the 5 ps sampling of vctrl. The ring takes vring and the band at each edge, and keeps its edge times as reals, so the rounding of every delay to 1 fs does not build up.

The buffer's delay is not fitted. It moves only clk_out, which the loop does not see.

### Divider and ripple timing

The divider stands for the three 2/3 cells with a count of the cycles left to the chain's end-of-cycle state, in which mod0 is high for one clock cycle. Its output is mod0 retimed on the rising clk edge and masked by a third hold flop. While the synchronised hold is high, the count stops in the end-of-cycle state, and the output stays low. The model starts in that state with the hold flops set. After the hold falls, the first feedback edge comes N + 2 clock cycles after the first rising clk edge that follows the release, and then every N cycles.

The ripple synchronises gate through two flops on the rising clk edge and clears all three stages while the first flop is set and the second is not. Its counting enable is latched while clk is low, so the first counted edge is the second after the one that sets the first flop, and the last counted edge is the one that clears the second flop. q0 toggles on counted rising clk edges, q1 on falling q0 and q2 on falling q1, and the state holds while the gate is closed.

## Coupling ports

Where a node takes current from one block and is forced by another, the models add these ports to the subcircuit's own.

| Model | Port | Direction | Meaning |
|---|---|---|---|
| maistep_pump | vctrl_current | output real | current into vctrl (A) |
| maistep_filter | vctrl_current | input real | current into vctrl (A) |
| maistep_filter | vctrl_forced | input logic | high while the preset forces vctrl and vc1 |
| maistep_filter | vctrl_force, vc1_force | input real | the voltages that the preset forces (V) |
| maistep_preset | vctrl_forced, vctrl_force, vc1_force | output | as above |

The filter owns vctrl and vc1, so both are outputs of maistep_filter and inputs everywhere else.

## Fit file

The fit file is plain text with one name and value on each line, separated by white space, in SI units. A line that begins with `#` is a comment. Every model reads the file named by the plusarg `+fit=PATH` at time zero, and the simulation stops with `$fatal` when the file can't be opened, when a line has other than two fields, when a value is not a finite number, when a name is given twice or when a value that a model needs is missing. `benches/model.py` writes and reads the same format, and its reader also refuses a name that is not in the table below.

| Name | Meaning |
|---|---|
| pfd_reset_s | time that up and dn stay high together after the later edge (s) |
| pump_up_C_a, pump_up_C_b | up current at code C = 0 to 15 at vctrl = 0.45 V (A, positive) and its slope against vctrl (A/V) |
| pump_dn_C_a, pump_dn_C_b | down current at code C, drawn out of vctrl, in the same form |
| pump_leak_a | current into vctrl while the pump is disabled (A, positive raises vctrl) |
| filter_r, filter_c1, filter_c2 | R (ohm), C1 (F) and C2 (F) at the corner's rscale and cscale |
| preset_v | voltage that the preset drives both filter nodes to (V) |
| preset_tau_s | time constant of the preset's settling (s) |
| reg_offset_v | vring less vctrl in the steady state (V) |
| reg_gain | DC gain from vctrl to vring |
| reg_wn, reg_zeta | natural frequency (rad/s) and damping of the response from vctrl to vring |
| ring_a0, ring_a1, ring_a2, ring_b0, ring_b1, ring_b2 | bank equation, period = (a0 + a1 x + a2 x^2) + (b0 + b1 x + b2 x^2) band in seconds, with x = vring - 0.45 V |
| restore_delay_s | ring edge to restored clock edge (s) |
| divider_delay_s | restored clock edge to feedback edge (s) |

## Testbenches

`tb/maistep_step_tb.sv` runs the core model alone, driven as the loop bench's settling run drives the transistors. reg_en is high and preset_en low from time zero, and both filter nodes and vring start at their given state.

| Plusarg | Meaning |
|---|---|
| +fit=PATH | fit file |
| +n=N | division, 8 to 15 |
| +band=B, +icp=C | band (0 to 31) and pump code (0 to 15) |
| +vctrl=V, +vc1=V | filter state at time zero, with vring settled for that vctrl |
| +release_ns=T | div_hold falls |
| +first_ref_ns=T | first rising edge of the 250 MHz reference, which stays low without it |
| +pump_ns=T | pump_en rises, and the pump stays off without it |
| +stop_ns=T | end of the run |
| +edges=PATH | edges file |

`tb/maistep_lock_tb.sv` runs the core model with `rtl/maistep_ctrl.sv` from the enable. The 250 MHz reference runs from time zero, the reset is released after four cycles, N is written and read back, and then ctrl.enable is set. It takes `+fit`, `+n`, `+stop_ns` and `+edges` as above. At the stop it reads band, icp and status through the register port.

Each testbench stops with `$fatal` on a missing or malformed plusarg. Both write an edges file with one entry a line, times in seconds with 15 significant digits.

| Line | Written by | Meaning |
|---|---|---|
| ref TIME | both | rising reference edge |
| fb TIME | both | rising feedback edge |
| vc1 START END | step | vc1 at time zero and at the stop (V) |
| enable TIME | lock | reference edge on which the enable write lands |
| reg_en TIME | lock | first rise of reg_en |
| lock TIME | lock | each rise of the lock output |
| band B, icp C, status S | lock | registers read at the stop |

The step testbench sets the filter and regulator state through their preload tasks (xfilter.preload and xreg.preload) one delta cycle after time zero, so that the band and code have reached the ring and DAC when vring comes up.

## Running

`benches/model.py` writes and reads fit and edges files and runs both testbenches through `benches/icarus.py`. `step_run` and `lock_run` build the testbench once in each run folder and return the edges. On this machine an 800 ns step run takes about 1 s and a 3 us lock run about 4 s of one core.

`python3 -m pytest -q tests/test_model.py` runs the model tests, which run the models in Icarus with fit files written by the tests and compare them with known answers.
