set terminal pngcairo size 800,450 font ",10"
set output out
set xlabel "time from enable (us)"
set ylabel "VBIAS (V)"
set grid
set key bottom right
set datafile commentschars "#t"
set xrange [0:*]
enable = 100e-9
plot tt using (($1-enable)*1e6):(column(vbias)) every 5 with lines lw 1.5 title "tt", \
     slow using (($1-enable)*1e6):(column(vbias)) every 5 with lines lw 1.5 title "slow (ss, 1.71 V, -40 C)", \
     fast using (($1-enable)*1e6):(column(vbias)) every 5 with lines lw 1.5 title "fast (ff, 1.89 V, 105 C)", \
     3.6*1.05 with lines dt 2 lc rgb "gray" title "3.6 V +-5 %", \
     3.6*0.95 with lines dt 2 lc rgb "gray" notitle
