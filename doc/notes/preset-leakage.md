# Preset leaked 84 nA into vc1 when off

At ss_hot the preset's output stack leaked 84 nA into vc1 with en low. In lock that leakage is a static phase offset of about 14 ps at 24 uA of pump current, above the 10 ps allowed. The series device of the output stack was changed from lvt to rvt, and the leakage fell to a few nA at every corner.

Note that a testbench which solves its operating point with en low floats vc1 to about 0.64 V through the remaining leakage, so preset testbenches set vc1 and vctrl with `.ic`.
