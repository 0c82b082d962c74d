# Spread of the supply threshold

The supply threshold of BRDY must stay below 1.62 V at every corner and should be near 1.5 V at tt.

## Cause

The first detector stacked a pfet_01v8_lvt diode, an nfet_01v8_lvt diode and a resistor. Its threshold spread by about 0.5 V over the corners for every size tried. The lvt PMOS threshold moves by 0.17 V between ss and ff in the kit, against about 0.05 V for the lvt NMOS, and the two diodes made it fall strongly with temperature.

A later version converted the comparator output with a plain inverter. The comparator has a gain of only about 3 near its threshold, so the threshold of the inverter moved the supply threshold by 60 mV when its PMOS channel was lengthened.

Sweeping VDD in a DC analysis gave thresholds up to 35 mV below those of the ramp at ss and 125 C. With the hysteresis the circuit has two solutions near the threshold, and the DC sweep jumped to the other one early.

## Fix

The stack has only NMOS devices: R5 and two wide nfet_01v8_lvt diodes in weak inversion, whose fall with temperature balances the rise of the drop on R5. The comparator output drives MN22, an NMOS against a PMOS copy, so the second stage trips at one NMOS VGS. R5 and the diode widths were tuned with the ramp bench, not with DC sweeps. The threshold is 1.49 V at tt and 1.44 to 1.57 V at ss and ff, -40 and 125 C, high and low resistors.
