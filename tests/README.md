# Test inputs

Test inputs that the project writes itself go in cases/, files taken from elsewhere in fixtures/, and the patches of planted faults in faults/. The unit tests of the measurement code make their waveforms in the tests themselves.
