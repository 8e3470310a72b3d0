# ==============================================================================
# response.gp   Magnitude of hp, bp and lp against frequency
# ==============================================================================
# Called with data, out and title set by gnuplot -e.

set terminal pngcairo size 640,400 font "Sans,9"
set output out
set title title noenhanced

set logscale x
set xrange [10:100000]
set yrange [-80:10]
set xtics ("10" 10, "100" 100, "1k" 1000, "10k" 10000, "100k" 100000)
set mxtics 10
set ytics 10
set grid xtics mxtics ytics lc rgb "#d0d0d0"
set xlabel "Frequency (Hz)"
set ylabel "Magnitude (dB)"
set key bottom center noenhanced

plot data skip 1 using 1:2 with lines lw 2 title "|hp|", \
     data skip 1 using 1:3 with lines lw 2 title "|bp|", \
     data skip 1 using 1:4 with lines lw 2 title "|lp|"
