set terminal pngcairo size 800,450 font ",10"
set output out
set xlabel "time (us)"
set ylabel "VBIAS (V)"
set grid
set key bottom right
set datafile commentschars "#t"
plot wave using ($1*1e6):4 every 5 with lines title "VBIAS", 3.6*1.02 with lines dt 2 lc rgb "gray" title "3.6 V +-2 %", 3.6*0.98 with lines dt 2 lc rgb "gray" notitle
