# Model error against input current, with the transistor samples of the same fit
# usage: gnuplot -e "records='build/records'; corner='tt'" doc/plots/linearity.gp
set terminal pngcairo size 640,400 font ",10"
set output 'doc/model_linearity.png'
set xlabel 'Input current (uA)'
set ylabel 'Memory error (% of input)'
set title sprintf('Memory error at %s: model sweep and double-cell transistor runs', corner)
set grid
set key bottom right
set xrange [24:76]
plot records.'/linearity.txt' using 1:2 with lines lw 2 title 'model, 0.5 uA steps', \
     records.'/transistors.txt' using 1:2 with points pt 7 ps 1.2 title 'transistors (fit and fresh 50 uA run)', \
     0.25 with lines dt 2 lc rgb 'gray40' title 'specification, +-0.25%', \
     -0.25 with lines dt 2 lc rgb 'gray40' notitle
