.subckt nesvolt VDD VSS CLK VREF EN TEST PUMP_EN LOAD_EN VBIAS RUN HELD CLKCTRL LEVEL1 LEVEL0
XCLK VDD VSS CLK EN TEST PUMP_EN RUN CKCMP ENABLE HELD CLKCTRL RELV RELV_N RELS RELS_N REL1 REL1_N CK1_1 CK2_1 CKA_1 CKB_1 CK1_2 CK2_2 CKA_2 CKB_2 LEVEL1 LEVEL0 clkgen
XPUMP VDD VSS CK1_1 CK2_1 CKA_1 CKB_1 CK1_2 CK2_2 CKA_2 CKB_2 RELV RELV_N RELS RELS_N REL1 REL1_N VBIAS pump_core
XDIV VDD VSS VBIAS ENABLE TAP LEVEL1 LEVEL0 divider
XCMP VDD VSS CKCMP TAP VREF ENABLE RUN comparator
XLOAD VDD VSS VREF LOAD_EN VBIAS testload

XWIRES VSS CK1_1 CK2_1 CKA_1 CKB_1 CK1_2 CK2_2 CKA_2 CKB_2 CKCMP RUN ENABLE TAP LOAD_EN VBIAS RELV RELV_N RELS RELS_N REL1 REL1_N LEVEL1 LEVEL0 nesvolt_wires
.ends nesvolt

* ESTIMATED WIRE LOADS
.subckt nesvolt_wires VSS CK1_1 CK2_1 CKA_1 CKB_1 CK1_2 CK2_2 CKA_2 CKB_2 CKCMP RUN ENABLE TAP LOAD_EN VBIAS RELV RELV_N RELS RELS_N REL1 REL1_N LEVEL1 LEVEL0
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
Cwire_enable ENABLE VSS 15f
Cwire_tap TAP VSS 5f
Cwire_load_en LOAD_EN VSS 10f
Cwire_vbias VBIAS VSS 40f
* Release pairs run to the level shifters beside the capacitor array
Cwire_relv RELV VSS 10f
Cwire_relv_n RELV_N VSS 10f
Cwire_rels RELS VSS 10f
Cwire_rels_n RELS_N VSS 10f
Cwire_rel1 REL1 VSS 10f
Cwire_rel1_n REL1_N VSS 10f
* The latched level runs from ctrl to clkgen and the divider
Cwire_level1 LEVEL1 VSS 15f
Cwire_level0 LEVEL0 VSS 15f
.ends nesvolt_wires
