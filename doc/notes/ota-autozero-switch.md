# Autozero phase margin lost in the resistance of S1

## Cause

The stability deck, run in ngspice with the kit's corner model files in place of the typical ones, gave these margins (degrees) with the sizes of the geometric program:

| Corner | pm_deg | pm_az_deg | pm_cm_deg | pm_icm_deg |
|---|---|---|---|---|
| tt | 86.3 | 66.1 | 87.4 | 88.2 |
| ss_cold | 51.3 | 21.6 | 84.9 | 90.4 |
| ss_hot | 83.5 | 49.9 | 89.0 | 88.1 |
| ff_hot | 86.7 | 74.1 | 85.9 | 87.9 |

S1 and S2 are transmission gates of nfet_01v8 W = 1 um and pfet_01v8 W = 2 um, L = 0.15 um. At VDD / 2 their on-resistance is 9.5 kOhm at tt, 15 kOhm at ss_hot and 313 kOhm at ss_cold, where both devices are close to their threshold at 1.62 V and -40 C. In PH1 that resistance and the 6.2 pF of the summing node place a pole at 1.7 MHz (ss_hot) or 82 kHz (ss_cold), below the autozero crossover of 5 to 7 MHz. The PH2 crossover must stay above 0.81 MHz for settling, and the PH1 crossover is 2.9 times higher, so no size of the OTA restores 60 degrees at those corners.

## Fix

None inside ota_core. The switches need a lower resistance at mid-supply. Transmission gates of nfet_01v8_lvt W = 4 um, L = 0.15 um and pfet_01v8_lvt W = 8 um, L = 0.35 um give 2.6 kOhm at ss_cold and 1.2 kOhm at ss_hot in the same test. Their larger charge injection is mostly common mode, which the ICMFB returns.
