# Eye diagram from scrim_lane_measure --eye-trace
# gnuplot -e "data='eye.txt'; output='eye.png'; heading='Slicer input, typical corner'" measure/plot_eye.gp

if (!exists("data")) data = 'eye.txt'
if (!exists("output")) output = 'eye.png'
if (!exists("heading")) heading = 'Eye at the slicer input'

set terminal pngcairo size 800,500 font 'Sans,10'
set output output
set title heading
set xlabel 'Time from the sampling phase (UI)'
set ylabel 'v_p - v_n (mV)'
set xrange [-1:1]
set grid
set offsets 0, 0, graph 0.05, graph 0.05
unset key

# The best sampling phase is at 0
set arrow from 0, graph 0 to 0, graph 1 nohead dashtype 2 linecolor rgb '#808080'

plot data using 1:2 with lines linewidth 0.6 linecolor rgb '#602060a0'
