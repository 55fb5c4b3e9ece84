# Tuning curves of every band, from the curves bench
set terminal pngcairo size 640,420 font "Sans,10"
set output output

set title "Frequency against tune voltage, current code 8, tt, 1.2 V, 27 C"
set xlabel "vtune (V)"
set ylabel "Frequency (MHz)"
set xrange [0.15:1.05]
set xtics 0.2
set grid lc rgb "#d0d0d0"
set key outside right top

# trim window around 4.87 GHz
set object 1 rectangle from graph 0, first 4840 to graph 1, first 4900 behind fc rgb "#e8e8e8" fs solid noborder
set arrow 1 from graph 0, first 4870 to graph 1, first 4870 nohead dt 2 lc rgb "#808080"

plot for [band=0:7] data index band using 2:3 with linespoints pt 7 ps 0.6 lw 1.5 title sprintf("band %d", band)
