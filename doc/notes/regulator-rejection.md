# Regulator supply rejection stuck at -27 dB

The mirror diode of the error amplifier sat 60 mV below the pass gate, which left the diode-side input device near triode. Its drain conductance turned vdd ripple into an input-referred error, and the rejection stayed at about -27 dB. The load diode was widened until both sides sit within 30 mV, and the rejection went to about -50 dB at tt.
