# Transfer and nonlinearity of the channel model, with the transistor points

set terminal pngcairo size 980,680 font ",10"
set output output
set termoption noenhanced
set multiplot layout 2,1 title "Channel model (make records: signoff sim signoff/lumen.toml model at tt, slow, fast)"
set grid
set key outside right
set xlabel "charge iph (t2 - t1) (fC)"
set ylabel "out step (V)"
set xrange [0:7.5]
model(corner) = sprintf("%s/transfer_%s.dat", folder, corner)
plot for [corner in "tt slow fast"] model(corner) using 3:($1 == 1000 ? $4 : 1/0) \
       with lines title sprintf("model %s, 1 ms", corner), \
     for [corner in "tt slow fast"] model(corner) using 3:($1 == 40 ? $4 : 1/0) \
       with lines dashtype 2 title sprintf("model %s, 40 us", corner), \
     folder."/transistor_inl.dat" using ($1 * 10):2 with points pointtype 7 \
       title "transistors, inl bench, slow, 1 ms", \
     folder."/transistor_frame.dat" using ($1 * 10):2 with points pointtype 5 pointsize 1.5 \
       title "transistors, frame bench, tt, 1 ms"
set ylabel "distance from the end-point line (% of 0.6 V)"
set key outside right
plot for [corner in "tt slow fast"] model(corner) using 3:($1 == 1000 ? $5 : 1/0) \
       with linespoints title sprintf("model %s, 1 ms", corner), \
     for [corner in "tt slow fast"] model(corner) using 3:($1 == 40 ? $5 : 1/0) \
       with linespoints dashtype 2 title sprintf("model %s, 40 us", corner)
unset multiplot
