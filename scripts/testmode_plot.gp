# Waveforms of the test-mode frame with its 0.3 V drive step, from testmode_wave.dat

set terminal pngcairo size 720,420 font ",10"
set output output
set xlabel "time (us)"
set ylabel "V"
set key right center
set grid
set title "Test-mode frame at tt, 40 us integration, vtest stepped by -0.3 V (core extracted)"
plot input using ($1*1e6):2 with lines title "vo", \
     input using ($1*1e6):3 with lines title "cds", \
     input using ($1*1e6):4 with lines title "out", \
     input using ($1*1e6):5 with lines title "vtest"
