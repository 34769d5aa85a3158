set terminal pngcairo size 640,400 font ",9" noenhanced
set output out
set title title
set xlabel "frequency (MHz)"
set ylabel "S11 (dB)"
set grid
set key bottom right
set yrange [*:-8]

plot for [i = 1:words(corners)] sprintf("%s/s11_%s.dat", data, word(corners, i)) using 1:2 \
        with lines lw 2 lc i title word(corners, i), \
     -10 with lines dt 2 lc rgb "black" title "limit"
