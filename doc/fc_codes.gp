# Centre frequency against trim code at every corner; make datasheet passes datadir and output
load datadir.'/titles.gp'
set terminal pngcairo size 640,400 font ",9"
set output output
set termoption noenhanced
set title fc_title
set xlabel "Trim code"
set ylabel "Centre frequency (MHz)"
set grid
set key top right
set xrange [0:31]
set xtics 0,4,31
data = datadir.'/fc_codes.txt'
plot for [column=2:6] data using 1:(column(column)/1e6) with linespoints lw 2 pt 7 ps 0.6 \
         title word("tt ss_hot ss_cold ff_cold ss_hot_low", column - 1), \
     2 with lines dashtype 2 lw 2 lc rgb "red" title "2 MHz"
