# ----------------------------------------------------------------------------
# noise_model.gp : model input current noise plot, high range
# ----------------------------------------------------------------------------

set terminal pngcairo size 640,400 font ',10'
set output 'doc/plots/noise_model.png'
set title 'Input-referred current noise, high range, model with tt parameters, 27 C'
set xlabel 'frequency (Hz)'
set ylabel 'noise (pA/rtHz)'
set logscale xy
set xrange [1e3:1e7]
set format x '10^{%L}'
set grid
set key top right
plot 'build/model/noise.dat' using 1:2 skip 1 with lines lw 2 title 'model, 200 kOhm range'
