chukar noise: cut-down deck for the rewrite test
vdiff vd 0 dc 0 ac 1
.control
ac dec 10 1k 10k
noise v(xdut.outp, xdut.outn) vdiff dec 20 1k 10G
setplot noise2
print onoise_total
.endc
.end
