* Control lines that write the last noise analysis's spectrum and its parts
* to the file named by parts_file: the shot noise on x (the photodiode's and
* the junction sources on x and pd1 together, then each alone) and the clr
* switch's devices, found by their gate in this run's netlist.

setplot noise1
let total = onoise_spectrum
let pd = onoise_r.xpd1.xcurrent.rshot
let junction_x = onoise_r.xshotx.rshot
let junction_pd1 = onoise_r.xshotpd1.rshot
let shot = sqrt(pd^2 + junction_x^2 + junction_pd1^2)
let clr = 0 * total
foreach fet $clr_fets
  let clr = clr + onoise.{$fet}^2
end
let clr = sqrt(clr)
wrdata $parts_file total shot pd junction_x junction_pd1 clr
