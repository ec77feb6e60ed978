* Control lines that write the last noise analysis's spectrum, with the
* parts of the input device, the load, the mirror and the shot noise, to the
* file named by parts_file.

setplot noise1
let total = onoise_spectrum
let input = onoise.m.xdut.xcore.xamp.xm1.msky130_fd_pr__nfet_01v8
let load = sqrt(onoise.m.xdut.xcore.xamp.xm3.msky130_fd_pr__pfet_01v8^2 + onoise.m.xdut.xcore.xamp.xm4.msky130_fd_pr__pfet_01v8^2 + onoise.m.xdut.xcore.xamp.xm5.msky130_fd_pr__pfet_01v8^2 + onoise.m.xdut.xcore.xamp.xm6.msky130_fd_pr__pfet_01v8^2 + onoise.m.xdut.xcore.xamp.xm7.msky130_fd_pr__pfet_01v8^2)
let shot = onoise_r.xpd1.xcurrent.rshot
* The mirror is the reference stack, its cascode and the filter on vbp1.
let mirror = sqrt(onoise.m.xdut.xbias.xm1.msky130_fd_pr__pfet_01v8^2 + onoise.m.xdut.xbias.xm2.msky130_fd_pr__pfet_01v8^2 + onoise.m.xdut.xbias.xm3.msky130_fd_pr__pfet_01v8^2 + onoise.m.xdut.xbias.xm4.msky130_fd_pr__pfet_01v8^2 + onoise.m.xdut.xbias.xm5.msky130_fd_pr__pfet_01v8^2 + onoise.m.xdut.xbias.xm7.msky130_fd_pr__nfet_01v8^2 + onoise.m.xdut.xbias.xm8.msky130_fd_pr__nfet_01v8^2)
wrdata $parts_file total input load mirror shot
