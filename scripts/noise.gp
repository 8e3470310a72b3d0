# ==============================================================================
# noise.gp   Input-referred noise density against frequency
# ==============================================================================
# Called with data, out and title set by gnuplot -e.

set terminal pngcairo size 640,400 font "Sans,9"
set output out
set title title noenhanced

set logscale xy
set xrange [1:100000]
set xtics ("1" 1, "10" 10, "100" 100, "1k" 1000, "10k" 10000, "100k" 100000)
set yrange [500:500000]
set format y "%.0f"
set mxtics 10
set mytics 10
set grid xtics mxtics ytics mytics lc rgb "#d0d0d0"
set xlabel "Frequency (Hz)"
set ylabel "Input-referred noise at lp (nV/sqrt(Hz))" noenhanced
set key off

plot data skip 1 using 1:2 with lines lw 2
