# Logic testbenches

The testbenches run in Icarus Verilog 13 (`iverilog -g2012`). `python3 -m benches.logic` runs the reset test and the self-checking testbench and prints `unknown_outputs` and `failures`, which the sign-off rows logic_reset and logic_bench judge.

| Testbench | What it runs | Driven by |
|---|---|---|
| maistep_reset_tb.sv | two copies of maistep_ctrl with every flip-flop unknown, one with clk_ref running through the reset and one with it stopped, counting every output bit that is x or z | benches/logic.py |
| maistep_logic_tb.sv | maistep_ctrl closing the loop around the core model, one case a run | benches/logicbench.py |
| maistep_lock_tb.sv | maistep_ctrl around the core model, lock from the enable write, for the lock time at every N | benches/model.py, from the model bench |
| maistep_step_tb.sv | the core model alone, started as the loop bench's settling run, for the comparison with the transistors | benches/model.py, from the loop bench |
| maistep_window_tb.sv | maistep_ctrl closed through the band override with fb following clk_ref, printing the clk_ref rises, the pump enable and the gate's edges of three lock-detector windows | benches/window.py, from the loop bench, which times the ripple's gate in its transistor run from them |
| maistep_ripple_replay_tb.sv | maistep_ctrl started by register writes, with the q0..q2 edges of the transistor ripple replayed from its own gate rise and cut after 16 N - 1, 16 N or 16 N + 1 counted cycles, for the decode of ripple_hold | benches/ripple_decode.py, from the ripple bench |

## Logic cases

Each case has its own fit file in tests/cases/logic/, whose first line says what it makes the model do. Every case also checks that no logic output is ever unknown after the first reset, and that the ripple clears in every counting window.

| Case | Fit file | What must happen |
|---|---|---|
| lock_n8 to lock_n15 | nominal | lock, with the band that the search rule of benches/search.py picks from the same counts |
| inside_band0 | inside_band0 | the search ends at band 0 with the count 5 to 31 below 16 N, and the loop locks |
| count_off_n8 | count_off_n8 | the search ends at band 31 one count above 16 N, and the loop locks |
| beyond_band0 | beyond_band0 | cal_fail, and the loop is held open at the preset |
| bad_n | nominal | N written as 7 and 16 is refused and sets bad_write |
| recal | nominal | recal and a write of n while locked search again and relock |
| band_override, icp_override | nominal | the override's band or code is used, and the loop locks |
| stop_high, stop_low, stop_count, stop_read, stop_settle | nominal | with the reference stopped, pump_en and lock fall by the fourth feedback edge and vc1 moves 15 mV or less, and lol is set when it returns |
| runt | nominal | a 300 ps reference pulse leaves no unknown output, and the loop locks again |
| reset | nominal | reset mid-lock returns every output to its reset value, and the loop locks again |
| decode_127 to decode_129, decode_239 to decode_241 | nominal | the count register reads exactly 16 N - 1, 16 N and 16 N + 1 |

A case that fails stays in the list and is counted in `failures`.
