# Spectra of the THD tone: transistors (128 samples) and the model (4,096 samples)
# usage: gnuplot -e "records='build/records'" doc/plots/spectrum.gp
set terminal pngcairo size 640,400 font ",10"
set output 'doc/thd_spectrum.png'
set xlabel 'Frequency (MHz)'
set ylabel 'Level (dBc)'
set title '0.9375 MHz, 20 uA on 50 uA at 40 MS/s, tt'
set grid
set key top right
set xrange [0:20]
set yrange [-160:10]
# the model's bins as lines from the plot's floor (bins below it, the
# arithmetic's own floor, are left out)
plot records.'/spectrum.txt' using 1:(-160):(0):($2 > -160 ? $2 + 160 : 1/0) with vectors nohead lc rgb 'gray50' title 'model, 4,096 samples', \
     records.'/spectrum_transistors.txt' using 1:2 with points pt 7 ps 0.8 lc rgb 'red' title 'transistors, 128 samples'
