* pepvgoref: curvature-corrected bandgap reference, top level

* Both loops open at ports so that a testbench can put a probe in series. The product
* cell below closes them with plain nets.
.subckt pepvgoref_loops VDD VSS VREF ATB r2[6] r2[5] r2[4] r2[3] r2[2] r2[1] r2[0] r4[7] r4[6] r4[5] r4[4] r4[3] r4[2] r4[1] r4[0] r5[4] r5[3] r5[2] r5[1] r5[0] atb_sel[1] atb_sel[0] OTA_OUT VO PASS_DRIVE PASS_GATE
Xcore VO INP INN VBE2 VBE3 r2[6] r2[5] r2[4] r2[3] r2[2] r2[1] r2[0] VDD VSS kuijk_core
Xota INP INN OTA_OUT NB SU VDD VSS core_ota
Xsummer VO VREF VBE2 VBE3 NB I3_LOW r4[7] r4[6] r4[5] r4[4] r4[3] r4[2] r4[1] r4[0] VDD VSS summer
Xboot VREF VBE3 NB r5[4] r5[3] r5[2] r5[1] r5[0] PASS_DRIVE PASS_GATE I3_LOW VDD VSS bootstrap
Xbias NB SU VDD VSS bias
Xatb VBE2 VBE3 VO ATB atb_sel[1] atb_sel[0] VDD VSS atb_mux
.ends pepvgoref_loops

.subckt pepvgoref VDD VSS VREF ATB r2[6] r2[5] r2[4] r2[3] r2[2] r2[1] r2[0] r4[7] r4[6] r4[5] r4[4] r4[3] r4[2] r4[1] r4[0] r5[4] r5[3] r5[2] r5[1] r5[0] atb_sel[1] atb_sel[0]
Xloops VDD VSS VREF ATB r2[6] r2[5] r2[4] r2[3] r2[2] r2[1] r2[0] r4[7] r4[6] r4[5] r4[4] r4[3] r4[2] r4[1] r4[0] r5[4] r5[3] r5[2] r5[1] r5[0] atb_sel[1] atb_sel[0] VO VO PASS PASS pepvgoref_loops
.ends pepvgoref
