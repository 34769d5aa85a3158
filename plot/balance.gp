set terminal pngcairo size 640,480 font ",9" noenhanced
set output out
set multiplot layout 2,1 title title
set grid
set offsets 0, 0, graph 0.3, 0
set key horizontal top center font ",8"
file(corner) = sprintf("%s/balance_%s.dat", data, corner)

# PHASE
set ylabel "phase difference (deg)"
set format x ""
plot for [i = 1:words(corners)] file(word(corners, i)) using 1:2 with lines lw 2 lc i title word(corners, i)

# AMPLITUDE
set xlabel "frequency (MHz)"
set ylabel "amplitude imbalance (dB)"
set format x "%g"
plot for [i = 1:words(corners)] file(word(corners, i)) using 1:3 with lines lw 2 lc i title word(corners, i)
unset multiplot
