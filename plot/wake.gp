set terminal pngcairo size 640,400 font ",9" noenhanced
set output out
set title title
set xlabel "time after en crosses half supply (us)"
set ylabel "v(ifp) - v(ifn) (mV)"
set grid
set key top left

set arrow from t_wake, graph 0 to t_wake, graph 1 nohead dt 2 lc rgb "black"
set label sprintf("t_wake_us = %s", t_wake) at t_wake, graph 0.92 offset 0.5, 0
plot sprintf("%s/wake.dat", data) using 1:2 with lines lw 1 lc 1 title "differential IF"
