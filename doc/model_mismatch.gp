# The model's least IRR over random unit mismatch; make model-sweep passes datadir and output
load datadir.'/titles.gp'
set terminal pngcairo size 640,440 font ",9"
set output output
set termoption noenhanced
set title mismatch_title
set xlabel "Least IRR of I and Q, 1.5 to 2.5 MHz (dB)"
set ylabel "Share of draws at or below"
set grid
set key below
set yrange [0:1]
data = datadir.'/draws_sorted.txt'
samples = datadir.'/samples.txt'
set arrow from 25, graph 0 to 25, graph 1 nohead dashtype 2 lw 2 lc rgb "red"
set arrow from 30, graph 0 to 30, graph 1 nohead dashtype 3 lw 2 lc rgb "red"
plot for [column=2:6] data using column:1 with lines lw 2 \
         title word("tt ss_hot ss_cold ff_cold ss_hot_low", column - 1), \
     samples using 2:1 with points pt 7 ps 0.8 lc rgb "black" title "model on the ss_hot samples", \
     samples using 3:1 with points pt 6 ps 1.0 lc rgb "black" title "transistors, same samples"
