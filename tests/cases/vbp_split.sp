bias pfet of the column at its zero-input operating point, small-signal currents of its gate and drain

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* a 1 V AC source on VDDC, then on VOSC, the gate held at VBP
VDDC VDDC 0 DC {vddc} AC 1
VOSC VOSC 0 DC {vosc} AC 0
VBP VBP 0 DC {vbp}
XM1 VOSC VBP VDDC VDDC sky130_fd_pr__pfet_01v8 L={l} W={w} nf={nf} ad=0 as=0 pd=0 ps=0

.control
ac lin 1 1meg 1meg
let to_vddc = imag(i(vbp)) / (2 * pi * 1e6)
let conductance = real(i(vosc))
print to_vddc conductance
alter vddc acmag = 0
alter vosc acmag = 1
ac lin 1 1meg 1meg
let to_vosc = imag(i(vbp)) / (2 * pi * 1e6)
print to_vosc
.endc
.end
