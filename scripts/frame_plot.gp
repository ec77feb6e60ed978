# Waveforms of one frame at typical, from the frame bench's frame_wave.dat

set terminal pngcairo size 720,420 font ",10"
set output output
set xlabel "time (ms)"
set ylabel "V"
set key bottom left
set grid
set title "One frame at tt, 1 ms integration, 5.8 pA (core extracted)"
plot input using ($1*1e3):2 with lines title "vo", \
     input using ($1*1e3):3 with lines title "cds", \
     input using ($1*1e3):4 with lines title "out"
