# Tank and LO waveforms over the last periods of a point, from the lo_wave bench
set terminal pngcairo size 640,380 font "Sans,10"
set output output

set title "Last five periods of a 50 ns point, trimmed codes, vtune 0.6 V, tt, 1.2 V, 27 C"
set xlabel "Time (ps)"
set ylabel "Differential voltage (V)"
set grid lc rgb "#d0d0d0"
set key below
set autoscale xfix

plot data using 1:2 with lines lw 1.5 lc rgb "#4060c0" title "tank, v(outp) - v(outn)", \
     data using 1:3 with lines lw 1.5 lc rgb "#c03030" title "LO, v(lop) - v(lon)"
