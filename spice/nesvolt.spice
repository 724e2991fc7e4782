.subckt nesvolt VDD VSS CLK VREF PUMP_EN LOAD_EN VBIAS RUN
XCLK VDD VSS CLK RUN PUMP_EN CKCMP PARK CK1_1 CK2_1 CKA_1 CKB_1 CK1_2 CK2_2 CKA_2 CKB_2 clkgen
XPUMP VDD VSS PUMP_EN PARK CK1_1 CK2_1 CKA_1 CKB_1 CK1_2 CK2_2 CKA_2 CKB_2 VBIAS pump_core
XDIV VDD VSS VBIAS PUMP_EN TAP divider
XCMP VDD VSS CKCMP TAP VREF PUMP_EN RUN comparator
XLOAD VDD VSS VREF LOAD_EN VBIAS testload

* ESTIMATED WIRE LOADS
* Plate routes run about 150 um from the drivers to the capacitor array
Cwire_ck1_1 CK1_1 VSS 30f
Cwire_ck2_1 CK2_1 VSS 30f
Cwire_cka_1 CKA_1 VSS 30f
Cwire_ckb_1 CKB_1 VSS 30f
Cwire_ck1_2 CK1_2 VSS 30f
Cwire_ck2_2 CK2_2 VSS 30f
Cwire_cka_2 CKA_2 VSS 30f
Cwire_ckb_2 CKB_2 VSS 30f
Cwire_ckcmp CKCMP VSS 10f
Cwire_run RUN VSS 10f
Cwire_park PARK VSS 15f
Cwire_tap TAP VSS 5f
Cwire_vbias VBIAS VSS 40f
.ends nesvolt
