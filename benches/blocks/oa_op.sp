oa operating point

vdd vdd 0 {vdd}
ibias 0 vbn 1u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdut vdd 0 sum_p sum_n outp outn vcm vbn diam_oa

* modulator load
vmod mod 0 {0.45*vdd}
rlp outp mod 65k
rln outn mod 65k
clp outp 0 5p
cln outn 0 5p

.control
op
echo "vcm = $&v(vcm)"
echo "outp = $&v(outp)"
echo "outn = $&v(outn)"
echo "sum_p = $&v(sum_p)"
let idd = -i(vdd)*1e6
echo "idd_ua = $&idd"
let iop = @m.xdut.xamp.xcore.xop_p.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let ion = @m.xdut.xamp.xcore.xon_p.msky130_fd_pr__nfet_01v8[id]*1e6
echo "iop_ua = $&iop"
echo "ion_ua = $&ion"
print v(xdut.xamp.xcore.gn_p) v(xdut.xamp.xcore.gp_p) v(xdut.xamp.xcore.tail) v(xdut.xamp.xcore.vbp) v(xdut.xamp.xcore.vbpf) v(xdut.xamp.xcore.vbnf) v(xdut.xamp.xcore.dp) v(xdut.xamp.xcore.dn) v(xdut.xamp.xcore.vcmg) v(xdut.xamp.ocm)
.endc
.end
