# Start-up envelope after the supply step, from the startup_wave bench
set terminal pngcairo size 640,380 font "Sans,10"
set output output

stats marks using 1 nooutput
t90 = STATS_min
stats marks using 2 nooutput
level = 0.9 * STATS_min

set title "v(outp) - v(outn) after a supply step to 1.14 V, trimmed codes, tt, 27 C"
set xlabel "Time (ns)"
set ylabel "Tank voltage (V)"
set yrange [-1:1]
set xrange [0:80]
set grid lc rgb "#d0d0d0"
set key top left opaque box

set arrow 1 from t90, graph 0 to t90, graph 1 nohead dt 2 lw 1.5 lc rgb "#c03030" front
set label 1 sprintf("t90 = %.1f ns", t90) at t90, graph 0.06 offset 0.5, 0 tc rgb "#c03030" front

plot data using 1:2:3 with filledcurves fc rgb "#4060c0" fs solid 0.8 title "lowest and highest value each period", \
     level with lines dt 2 lc rgb "#c03030" title "90% of final swing", \
     -level with lines dt 2 lc rgb "#c03030" notitle
