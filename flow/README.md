# Logic flow

The script that takes maistep_ctrl through the stock OpenROAD flow for ASAP7 is placed here. It is not written yet, and it stands on the open list in signoff/pending.
