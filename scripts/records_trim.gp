# Output step of the channel model against the trim register

set terminal pngcairo size 980,420 font ",10"
set output output
set termoption noenhanced
set title "Channel model, trim register (make records: signoff sim signoff/lumen.toml model at tt, slow, fast)"
set grid
set key outside right
set xlabel "tint_trim (clocks)"
set ylabel "out step (V)"
model(corner) = sprintf("%s/trim_%s.dat", folder, corner)
plot for [corner in "tt slow fast"] model(corner) using 1:2 with linespoints \
       title sprintf("%s, 1 ms, 5.8 pA", corner), \
     for [corner in "tt slow fast"] model(corner) using 1:3 with linespoints dashtype 2 \
       title sprintf("%s, 40 us, 58 pA", corner)
