# Spectra of the end sample from the noise bench's t2.dat, dark, 1 ms

set terminal pngcairo size 720,420 font ",10"
set output output
set logscale xy
set format x "10^{%L}"
set format y "10^{%L}"
set xlabel "frequency (Hz)"
set ylabel "V/sqrt(Hz), cds - gamma p2"
set key top right
set grid
set title sprintf("Output noise density at %s, end sample (.noise estimate, core extracted)", corner)

# Envelope of the CDS weighting 2 |sin(pi f tint)|, because its zeros at
# multiples of 1/tint fall on the decade points of the sweep.
tint = 1e-3
cds(f) = (2 * pi * f * tint < 2) ? 2 * pi * f * tint : 2
set yrange [1e-10:1e-3]

plot input using 1:2 with lines title "total, one sample", \
     input using 1:($2*cds($1)) with lines title "total after CDS (weighting envelope)", \
     input using 1:($3*cds($1)) with lines title "shot noise on x and pd1 (photodiode and junctions) after CDS"
