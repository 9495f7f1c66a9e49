# Regulator dropout grew when its gain was lowered

A 20 kohm resistor (Rgain) between the amplifier output and the mirror diode narrows the regulator's bandwidth spread over corners. With the lower loop gain the amplifier could no longer pull the pass gate far enough, and the dropout at ss_hot, 0.665 V and 10 mA grew to 175 mV. The pass device went from 2000 to 2600 fins, which brought the dropout back to about 132 mV.
