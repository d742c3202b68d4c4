column ring transfer from zero to full-scale input current

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cco_column.spice

.param vdd=1.8
.param i_zero_ua=24 i_full_scale_ua=18
.param settle=0.2u step=0.2u edge=1n
.param i_step={i_full_scale_ua*1e-6/8}

* supplies
VDDC VDDC 0 {vdd}
VSS VSS 0 0

* bench bias, on its own supply so that only the column is measured in VDDC
.param bias_w=16 bias_l=1 bias_nf=4
VDDB VDDB 0 {vdd}
XMBIAS VBP VBP VDDB VDDB sky130_fd_pr__pfet_01v8 L={bias_l} W={bias_w} nf={bias_nf}
IBIAS VBP 0 {i_zero_ua*1e-6}

* input staircase, nine levels of one step each after the settling time
ISIG VDDC SENSE PWL(0 0
+ {settle+1*step} {0*i_step} {settle+1*step+edge} {1*i_step}
+ {settle+2*step} {1*i_step} {settle+2*step+edge} {2*i_step}
+ {settle+3*step} {2*i_step} {settle+3*step+edge} {3*i_step}
+ {settle+4*step} {3*i_step} {settle+4*step+edge} {4*i_step}
+ {settle+5*step} {4*i_step} {settle+5*step+edge} {5*i_step}
+ {settle+6*step} {5*i_step} {settle+6*step+edge} {6*i_step}
+ {settle+7*step} {6*i_step} {settle+7*step+edge} {7*i_step}
+ {settle+8*step} {7*i_step} {settle+8*step+edge} {8*i_step})
VSENSE SENSE IIN 0

xdut VDDC VSS VBP IIN
+ P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16 P17 P18 P19 P20 P21 P22 P23
+ N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20 N21 N22 N23
+ cco_column

* the ring is symmetric, so it is kicked on one phase pair to start it
.ic v(P0)={vdd/2} v(N0)=0

.save v(P0) v(IIN) i(VDDC) i(VSENSE)
.tran 20p {settle+9*step} 0 20p

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata transfer.txt v(p0) v(iin) i(vddc) i(vsense)
rusage time
.endc

.end
