# ==============================================================================
# model_tuning.gp   Model f0 against vtune at three temperatures
# ==============================================================================
# Called with data, out and title set by gnuplot -e. The table holds vtune
# and then the model's f0 at 0, 27 and 70 C.

set terminal pngcairo size 640,400 font "Sans,9"
set output out
set title title noenhanced

set logscale y
set xrange [0:0.9]
set yrange [0.1:100000]
set xtics 0.1
set ytics ("0.1" 0.1, "1" 1, "10" 10, "100" 100, "1k" 1000, "10k" 10000, "100k" 100000)
set mytics 10
set grid xtics ytics lc rgb "#d0d0d0"
set xlabel "vtune (V)"
set ylabel "f0 (Hz)"
set key bottom right

plot data skip 1 using 1:2 with linespoints lw 2 pt 7 ps 0.6 title "0 C", \
     data skip 1 using 1:3 with linespoints lw 2 pt 7 ps 0.6 title "27 C", \
     data skip 1 using 1:4 with linespoints lw 2 pt 7 ps 0.6 title "70 C"
