# Control logic

maistep_ctrl (`maistep_ctrl.sv`) is the synthesisable control logic of the PLL. It contains the start-up sequencer, the band search, the pump table, lock detection, the reference-loss watchdog and the register block. Almost all of it runs on clk_ref, the 250 MHz reference. The upper bits of the ring counter run on q2, and the reference-loss watchdog runs on fb.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk_ref | in | 1 | reference clock, the logic's clock |
| rst_n | in | 1 | reset, asserted asynchronously and released through a two-stage synchroniser |
| reg_addr | in | 5 | register address |
| reg_wdata | in | 8 | write data |
| reg_we | in | 1 | write strobe, taken on the rising clk_ref edge |
| reg_rdata | out | 8 | read data, combinational from reg_addr |
| reg_en | out | 1 | regulator enable |
| preset_en | out | 1 | filter preset enable |
| pump_en | out | 1 | pump enable |
| div_hold | out | 1 | divider hold |
| band | out | 5 | ring band, 0 is the fastest |
| icp | out | 4 | pump current code |
| nsel | out | 3 | N - 8 |
| gate | out | 1 | ripple counting window |
| q0, q1, q2 | in | 1 each | ripple state, counting up |
| fb | in | 1 | feedback clock from the divider |
| lock | out | 1 | lock indicator |

Every output except reg_rdata, pump_en and lock comes straight from a flip-flop. pump_en and lock are each the AND of a flip-flop and the watchdog's flag, so that the flag can turn them off while clk_ref is stopped.

## Registers

| Register | Address | Fields | Reset |
|---|---|---|---|
| ctrl | 0x00 | bit 0 enable, bit 1 recal (reads 0), bit 2 auto_recal | 0x00 |
| n | 0x01 | N, 8 to 15 | 15 |
| band_override | 0x02 | bits 4:0 band, bit 7 enable | 0x00 |
| icp_override | 0x03 | bits 3:0 code, bit 7 enable | 0x00 |
| icp_table | 0x04 to 0x0B | entry 2k in bits 3:0 and entry 2k + 1 in bits 7:4 of address 0x04 + k | 0x66, 0x55, 0x55, 0x55, 0x55, 0x55, 0x55, 0x55 |
| status | 0x0C | bit 0 locked, bit 1 lol, bit 2 cal_fail, bit 3 search_done, bit 4 bad_write | 0x00 |
| band | 0x0D | bits 4:0, read only | 16 |
| icp | 0x0E | bits 3:0, read only | 5 |
| count_low | 0x0F | count bits 7:0 of the last window, read only | 0x00 |
| count_high | 0x10 | bit 0 is count bit 8, read only | 0x00 |
| cal_limit | 0x11 | calibration limit in percent of 16 N | 13 |

A write of N outside 8 to 15 is refused. N keeps its old value and bad_write is set. lol and bad_write are sticky, and you clear them by writing 1 to their bits in status. Writes to the read-only registers and to the unused addresses 0x12 to 0x1F change nothing, and the unused addresses read 0. The pump code is icp_override when its enable is set, and otherwise the table entry of band >> 1. icp follows the band, the table and the override one clk_ref cycle later. A new band_override takes effect at the next start.

## Start-up sequence

You set N, then write enable. The table gives each step in rising clk_ref edges after the edge on which the enable write lands (edge 0). Search step k runs for k = 0 to 4, and a sixth step (k = 5) counts band 0 only when no band bit was kept.

| Event | Edge |
|---|---|
| reg_en rises | 1 |
| preset_en rises | 2 |
| band of step k applied | 26 + 21 k |
| gate opens | 29 + 21 k |
| gate closes | 45 + 21 k |
| count read and the next band decided | 47 + 21 k |
| final band applied, search_done and cal_fail set | 132 (153 with the band 0 step) |
| div_hold and preset_en fall | 133 (154) |
| pump_en rises | falling edge after 134 (155) |
| first lock window, gate open | 137 to 153 (158 to 174) |
| lock rises at the earliest | 176 (197) |

div_hold stays high and pump_en low until the loop closes. Each count step has 3 settle cycles with the new band applied, 16 cycles with the gate open and 2 read cycles with the gate closed. pump_en is driven by a falling-edge flip-flop, 1.5 cycles after the divider's release, so that the first feedback edge has met a reference edge and the detector is in reset when the pump turns on.

## Band search

The search follows the rule of the loop bench's band search on the same counts. The code starts at 0, and for bit 4 down to 0 the trial is the code with that bit set. The bit is kept when the count at the trial band is greater than 16 N. When the code is below 31, the next slower band (code + 1) is taken if its count is strictly nearer to 16 N. That count was measured as the last rejected trial, and the count of the code itself as the last kept trial, so each is stored and no band is counted twice. When no bit was kept, band 0 is counted in the sixth step.

cal_fail is set only when the final band is 0 or 31 and 100 |count - 16 N| > cal_limit x 16 N for that band. The loop is then held open at the preset (preset_en high, pump_en low, div_hold high) until recal, a write of n, or enable low. When band_override is enabled, its value is the band, the search is skipped and cal_fail is never set.

## Ring count

The ripple (q2 q1 q0) counts up, is cleared as the gate opens, and holds its state while the gate is closed. The upper six bits count falling edges of q2 and stop at all ones. They are held clear from the second settle cycle until q2 has risen once in the window, so the fall of q2 that the ripple's clear causes is never counted. The clear starts one cycle after the read, so that the count can't change on the read edge. The count is 8 x upper + {q2, q1, q0}, 9 bits. It is taken into clk_ref only at the end of the read cycles, two cycles after the gate closed, when every bit is static.

## Lock detection

While the loop is closed, windows of the same 3 + 16 + 2 cycles repeat. Two windows in a row with |count - 16 N| of 1 or less set locked and lock. One window with |count - 16 N| of 3 or more clears locked and sets lol. When auto_recal is set, that loss of lock restarts the sequence from reg_en, which stays high. A write of n or of recal while enabled restarts the sequence in the same way. Writing enable = 0 sets reg_en, preset_en, pump_en, gate and lock low and div_hold high on the next edge. The band, icp and nsel keep their values.

## Reference-loss watchdog

A two-bit Gray count on the rising clk_ref edge is sampled on every fb edge, and each sample is compared with the one before. The second fb edge in a row that sees no new count raises the flag. That is the fourth fb edge after the last rising reference edge, or the fifth when the fb edge that meets it samples the old count. A single toggle would not do, because in lock the feedback edge sits on the rising reference edge. A sample there can resolve old or new, and a toggle sampled old and new by turns looks unchanged at every edge. Two unchanged samples in a row need fb below 1/3 or above 2 times the reference, so the flag can't rise in lock or while the loop pulls in. The compare reads the first sampling stage, which has a whole fb period to settle before the flag samples it. Whenever the divider has been held, the watchdog restarts and waits until both compared samples were taken after the release.

While the flag is set, pump_en and lock are low at once, without clk_ref. When the reference returns, clk_ref sees the flag through a two-stage synchroniser, sets lol and clears locked. It then restarts from reg_en when auto_recal is set. Otherwise it holds the divider for four cycles and closes the loop again with the band it has, by the same release and falling-edge pump enable. The flag stays set until clk_ref acknowledges it, and the acknowledgement clears it asynchronously half a cycle after the pump flip-flop has turned off.

## Clock domains

| Clock | Flip-flops | Crossings |
|---|---|---|
| clk_ref rising | registers, sequencer, search, status, reset synchroniser, flag synchroniser | count from q2 and the ripple, static when read, and the flag from fb through two stages |
| clk_ref falling | pump flip-flop | none |
| q2 falling and rising | upper count and its arming bit | cleared asynchronously from clk_ref between windows, released as the gate opens and before the ripple's clear |
| fb rising | Gray count samples, flag, two reset synchronisers | Gray count from clk_ref, and asynchronous clears from clk_ref (reset, acknowledgement, divider held) released on fb |

The flow must declare clk_ref, q2 and fb as clocks. The paths from q2 and the ripple into clk_ref carry static data, and the flag into pump_en and lock is a combinational gate on purpose.

## Checks

| Check | Command | Result |
|---|---|---|
| Lint | `verilator --lint-only -Wall rtl/maistep_ctrl.sv` | no warning, no waiver |
| Latches | `yosys -p "read_slang rtl/maistep_ctrl.sv; hierarchy -top maistep_ctrl; proc; check -assert"` | no latch, no problem |
| Synthesis | `yosys -p "read_slang rtl/maistep_ctrl.sv; synth -top maistep_ctrl"` | 1289 cells, 183 flip-flops |
| Reset test | `python3 -m benches.logic` | unknown_outputs = 0 |

Run Yosys with TMPDIR=/tmp. The state register carries `fsm_encoding = "none"`, so that Yosys keeps its encoding and the default branch that returns an unused code to IDLE.

The reset test (`tb/maistep_reset_tb.sv`, Icarus) runs two copies of the logic with every flip-flop unknown. One has clk_ref running while rst_n is asserted, and the other has clk_ref stopped until the reset has been released. It counts every output bit that is x or z, with reg_rdata read at all 32 addresses, once with the reset asserted and once after release, and prints the total as `unknown_outputs = N`. `python3 -m benches.logic` builds and runs it in $SIGNOFF_DIR, or in build/logic when that is not set, and fails when Icarus is missing, the build fails or the final line is absent.
