# IRR against frequency at every corner; make datasheet passes datadir and output
load datadir.'/titles.gp'
set terminal pngcairo size 640,400 font ",9"
set output output
set termoption noenhanced
set title irr_title
set xlabel "Frequency (MHz)"
set ylabel "Least IRR of I and Q (dB)"
set grid
set key bottom center horizontal
set xrange [1.5:2.5]
set yrange [20:45]
data = datadir.'/irr_corners.txt'
plot for [column=2:6] data using ($1/1e6):column with lines lw 2 \
         title word("tt ss_hot ss_cold ff_cold ss_hot_low", column - 1), \
     25 with lines dashtype 2 lw 2 lc rgb "red" title "limit 25 dB"
