# Pump up current fell with vctrl

The up current fell 6 to 11 % from vctrl = 0.40 to 0.50 V, because the drain of the PMOS mirror moved with vctrl while its diode did not. The PMOS diode is now closed through a cascode whose gate follows vctrl down one Vgs, so the diode sees the same drain voltage as the output. A first try that took the follower from the dummy node failed, because the dummy node sags 57 mV while up is held on.
