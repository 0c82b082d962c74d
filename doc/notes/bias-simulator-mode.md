# Reference current lower under signoff than in plain ngspice

After R1 was set for 5.0 uA in plain ngspice runs with the same model files, signoff sim printed a final current of 4.64 uA at tt.

## Cause

signoff runs ngspice with its own start-up file, which sets ngbehavior=hsa. In that mode the same netlist gave about 6% less current, and the supply threshold of the detector then in use moved by 0.13 V.

## Fix

Every run outside signoff uses a start-up file with the same settings (num_threads=1, ng_nomodcheck, norefvalue, numdgt=10, ngbehavior=hsa), pointed to by SPICE_USERINIT_DIR. R1 and the detector were tuned again in that mode, and the figures of Bias reference, Results, come from it.
