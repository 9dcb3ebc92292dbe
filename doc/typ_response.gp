# Typical response plot; make typ passes datafile and output
set terminal pngcairo size 800,500 font ",11"
set output output
set xlabel "Frequency (MHz)"
set ylabel "Gain (dB)"
set grid
set key bottom right
set xrange [0.5:3.5]
set yrange [-60:5]
set arrow from 1.5,-60 to 1.5,5 nohead dashtype 2 lc rgb "gray40"
set arrow from 2.5,-60 to 2.5,5 nohead dashtype 2 lc rgb "gray40"
set title "Invif at tt, trimmed, drawn section extracted"
plot datafile using ($1/1e6):2 with lines lw 2 title "positive sequence (wanted channel)", \
     datafile using ($1/1e6):3 with lines lw 2 title "negative sequence (image)"
