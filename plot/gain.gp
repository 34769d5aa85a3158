set terminal pngcairo size 640,440 font ",9" noenhanced
set output out
set title title
set xlabel "RF frequency (MHz)"
set ylabel "conversion gain (dB)"
set grid
set xrange [1300:1850]
set key below maxrows 4 font ",8"

file(code) = sprintf("%s/gain_%s_%s.dat", data, mode, code)
plot for [i = 1:words(codes)] file(word(codes, i)) using 1:2 with lines lw 2 lc i \
        title sprintf("model, code %s", word(codes, i)), \
     for [i = 1:words(codes)] file(word(codes, i)) using 1:3 every 4 with points pt 6 ps 0.6 lc i \
        title sprintf("balun AC + mixer_lo, code %s", word(codes, i)), \
     sprintf("%s/chain_%s.dat", data, mode) using 1:2 with points pt 7 ps 1.4 lc rgb "black" \
        title sprintf("%s transient, code %s", bench, tuned)
