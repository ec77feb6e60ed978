# Dark signal of the channel model against temperature

set terminal pngcairo size 980,420 font ",10"
set output output
set termoption noenhanced
set title "Channel model, dark signal (make records: signoff sim signoff/lumen.toml model at tt, slow, fast)\neach corner's leakage fitted from its own temperature to 20 C above it"
set grid
set key outside right
set xlabel "temperature (C)"
set ylabel "dark signal at out (mV)"
model(corner) = sprintf("%s/dark_%s.dat", folder, corner)
plot for [corner in "tt slow fast"] model(corner) using 1:6 with linespoints \
       title sprintf("%s parameters, 1 ms", corner), \
     for [corner in "tt slow fast"] model(corner) using 1:3 with linespoints dashtype 2 \
       title sprintf("%s parameters, 100 us", corner)
