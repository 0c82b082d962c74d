# ICM coupled into the floating ICMFB input on the drawn core

## Cause

On the extracted core the summing-node common-mode shift at the sampling edge was 1.55 mV at ss_hot, 1.58 mV at ff_hot and -0.91 mV at ss_cold, against 0.24 mV on the schematic and the 1 mV of the xcm_shift row. Runs of the conversion bench on the extracted netlist with chosen capacitors removed put it on a single one, 1.73 fF from ICM to the ICMFB input INV, most of it (1.36 fF) across the autozero switch between the two nets. In PH2 INV floats on the 1 pF tail-sample capacitor CS, and ICM moves by about 0.57 V to cancel the common-mode charge at the capacitor corners, so the coupling moves INV by about 1 mV and the loop settles with the tail, and the summing nodes, off by as much.

## Attempts

1. CS of 2 pF (two 22.2 um units): 0.90 mV at ss_hot. The stability bench's ICMFB loop then failed its check of negative feedback at 1 kHz at ff_hot.
2. CS of 3 pF: 0.63 mV at ss_hot and ff_hot, with the same stability failure. ICM kept between VSS tracks in the layout changed the coupling only from 1.76 to 1.52 fF.
3. The autozero switch as a T (kept): the INV side opens on P1E, the ICM side on P1 50 ns later, and the middle node AZM is held at VCP from P1 falling. With the T's middle held on P2 instead, its edge pulled INV and the shift was -2.4 to -2.9 mV. With the hold on P1 the shift was -1.74 mV at ss_cold, through 2.9 fF from AZM to the CMFB's refresh plate TOPP in the layout, and with AZM between VSS tracks and columns too it is -0.33 mV at ss_cold, -0.05 mV at tt, 0.64 mV at ss_hot and 0.53 mV at ff_hot (single runs of the conversion bench on the extracted core). CS is 1 pF again.

## Sleep current of the hold

The first hold of the T's middle was an lvt transmission gate from AZM to VCP. In power-down VCP is clamped to VDD and the T's ICM side is on, and the off lvt gate leaked enough at ff_hot to take the sleep figure from 0.52 to 1.10 uA. The hold is one nfet_01v8 of 0.42 um by 0.5 um, which still conducts at VCP at ss_cold (VGS 0.85 V), and the sleep figure is 0.45 uA at ff_hot.
