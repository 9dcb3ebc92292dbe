# Least IRR of each mismatch sample at each corner; make datasheet passes datadir and output
load datadir.'/titles.gp'
set terminal pngcairo size 640,400 font ",9"
set output output
set termoption noenhanced
set title mismatch_title
set xlabel "Corner (ten samples each)"
set ylabel "Least IRR, 1.5 to 2.5 MHz (dB)"
set grid ytics
set key bottom right
set xrange [-0.5:3.5]
set yrange [20:35]
set xtics ("tt" 0, "ss_hot" 1, "ss_cold" 2, "ff_cold" 3)
data = datadir.'/irr_mismatch.txt'

# samples spread across each corner's slot, in seed order
plot data using ($1 + ($2 - 5.5) * 0.06):3 with points pt 7 ps 1 lc rgb "navy" title "sample", \
     25 with lines dashtype 2 lw 2 lc rgb "red" title "limit 25 dB", \
     30 with lines dashtype 3 lw 2 lc rgb "dark-orange" title "stretch 30 dB"
