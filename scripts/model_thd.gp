# ==============================================================================
# model_thd.gp   Model lp THD against frequency and amplitude
# ==============================================================================
# Called with data, out and title set by gnuplot -e. The table holds the
# tone frequency and then THD at 25, 50, 100 and 200 mV peak.

set terminal pngcairo size 640,400 font "Sans,9"
set output out
set title title noenhanced

set logscale xy
set xrange [100:5000]
set xtics ("100" 100, "200" 200, "500" 500, "1k" 1000, "2k" 2000, "5k" 5000)
set grid xtics ytics mytics lc rgb "#d0d0d0"
set xlabel "input frequency (Hz), f0 = 1 kHz"
set ylabel "lp THD (%)"
set key top left

plot data skip 1 using 1:2 with linespoints lw 2 pt 7 ps 0.6 title "25 mV", \
     data skip 1 using 1:3 with linespoints lw 2 pt 7 ps 0.6 title "50 mV", \
     data skip 1 using 1:4 with linespoints lw 2 pt 7 ps 0.6 title "100 mV", \
     data skip 1 using 1:5 with linespoints lw 2 pt 7 ps 0.6 title "200 mV"
