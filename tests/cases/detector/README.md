# Detector deck records

Each file is the `detector_raw.txt` that `benches/detector.sp` wrote at the typical corner. `clean_tt.txt` comes from the design as it stands, and `no_reset_delay_tt.txt` from a copy with `tests/faults/pfd_no_reset_delay.patch` applied. The tests read them back through `benches/detector.py`, so a change of the deck's file layout shows up here.
