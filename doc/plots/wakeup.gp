# Wake-up of the macro at tt: pd, ready and the output current
# usage: gnuplot -e "run='build/signoff/huitra.sim.wakeup/spec/wakeup/tt'" doc/plots/wakeup.gp
# (wakeup.txt columns: time, in and out currents, pae of both cells, ready, pd, in, s3, s3 of the second macro)
set terminal pngcairo size 640,480 font ",10"
set output 'doc/wakeup.png'
set multiplot layout 2,1
set grid
set xrange [0:550]
set lmargin 10
set ylabel 'Output current (uA)'
set title 'Wake-up at tt: 50 uA in, pd falls on the first clk edge after 12.5 ns'
unset xlabel
set yrange [-10:130]
plot run.'/wakeup.txt' every ::1 using ($1*1e9):($3*1e6) with lines lc rgb 'blue' title 'out', \
     run.'/wakeup.txt' every ::1 using ($1*1e9):($2*1e6) with lines lc rgb 'gray60' title 'in'
set title ''
set xlabel 'Time (ns)'
set ylabel 'Logic level (V)'
set yrange [-0.2:1.5]
plot run.'/wakeup.txt' every ::1 using ($1*1e9):7 with lines lw 2 title 'pd', \
     run.'/wakeup.txt' every ::1 using ($1*1e9):6 with lines lw 2 title 'ready'
unset multiplot
