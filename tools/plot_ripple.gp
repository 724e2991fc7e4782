set terminal pngcairo size 800,450 font ",10"
set output out
set datafile commentschars "#t"
set grid
set key below
set ylabel "VBIAS (V)"
set xlabel "time (us)"
set multiplot layout 1,2

set title sprintf("100 uA, first %.1f us of the regulated window", (loaded_stop-loaded_start)*1e6)
set xrange [loaded_start*1e6:loaded_stop*1e6]
plot loaded using ($1*1e6):(column(vbias)) with lines lw 1.5 notitle, \
     loaded_mean with lines dt 2 lc rgb "gray" title sprintf("mean %.3f V, %.1f mV p-p over the window", loaded_mean, loaded_ripple)

set title "no load, whole regulated window"
set xrange [idle_start*1e6:idle_stop*1e6]
plot idle using ($1*1e6):(column(vbias)) with lines lw 1.5 notitle, \
     idle_mean with lines dt 2 lc rgb "gray" title sprintf("mean %.3f V, %.1f mV p-p over the window", idle_mean, idle_ripple)

unset multiplot
