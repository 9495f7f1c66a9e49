# DAC gave 20 uA at code 5

The first DAC netlist had the gate and source of its unit enable switch swapped, so code 5 gave 20 uA instead of 24 uA. The DC pump-current testbench found it, and the switch was rewired.
