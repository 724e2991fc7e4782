set terminal pngcairo size 800,450 font ",10"
set output out
set grid
set key below horizontal
set xlabel "load current (uA)"
set ylabel "mean VBIAS (V)"
set y2label "efficiency (%)"
set yrange [3.4:3.8]
set y2range [0:60]
set ytics nomirror
set y2tics
set xrange [-5:105]
plot data using 1:2 axes x1y1 with linespoints lw 1.5 pt 7 title "mean VBIAS", \
     data using 1:3 axes x1y2 with linespoints lw 1.5 pt 5 title "efficiency", \
     3.42 axes x1y1 with lines dt 2 lc rgb "gray" title "3.6 V +-5 %", \
     3.78 axes x1y1 with lines dt 2 lc rgb "gray" notitle, \
     45 axes x1y2 with lines dt 2 lc rgb "dark-orange" title "efficiency 45 %"
