# The model's least IRR against trim code; make model-sweep passes datadir and output
load datadir.'/titles.gp'
set terminal pngcairo size 640,400 font ",9"
set output output
set termoption noenhanced
set title trim_title
set xlabel "Trim code"
set ylabel "Least IRR of I and Q (dB)"
set grid
set key bottom center horizontal
set xrange [0:31]
data = datadir.'/trim_all.txt'
plot for [column=2:6] data using 1:column with linespoints lw 2 pt 7 ps 0.5 \
         title word("tt ss_hot ss_cold ff_cold ss_hot_low", column - 1), \
     25 with lines dashtype 2 lw 2 lc rgb "red" title "limit 25 dB"
