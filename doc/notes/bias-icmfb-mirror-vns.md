# ICMFB mirror out of saturation after VNS was lowered

## Cause

VCN is one cascode VGS of MN4 above VNS, and the ICMFB's mirror cascodes MC3 and MC4 take VCN, so the mirror devices M3 and M4 below them work at a VDS of about VNS. When R2 was shortened to bring VNS down to 0.20 V at ss_hot, for the OTA's sinks and NMOS cascodes to share their margin, M3 and M4 were left with less VDS than their VDS,sat.

## Fix

MN4 is 2 um by 0.5 um, half the density of the mirror's cascode unit, so its VGS is larger and VCN sits higher above VNS. M3 and M4 then keep their VDS over VDS,sat while VNS stays where the OTA needs it. The ICMFB rows (icmfb_low, the icmfb_high rows and the C0 rows) and its two loop margins are met at the five corners in the whole sign-off run.
