# The transistor run never held the divider

The loop bench writes each timed control bit as a PWL source that starts low. The transistor run asked for div_hold as a single step to 0 V at the release, so its source stayed at 0 V from the start and the divider ran freely from time zero. The run still aligned itself to feedback edges after the release, so its figures looked right, but the hold and the restart next to a reference edge (R-2 in the design review) were never exercised on transistors.

A timed control now starts at the level given for time zero, and the transistor run holds the divider for 20 ns before it releases it.
