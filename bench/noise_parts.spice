* Control lines that write the last noise analysis's spectrum and the
* photodiode's shot noise to the file named by parts_file. The amplifier's
* devices are not itemised, because the extracted core renumbers them.

setplot noise1
let total = onoise_spectrum
let shot = onoise_r.xpd1.xcurrent.rshot
wrdata $parts_file total shot
