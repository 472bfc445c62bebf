# Training trace and bathtub of the link model, from scrim_model bench --trace and --bathtub
# gnuplot -e "trace='training_trace.txt'; bathtub='bathtub.txt'; stem='doc/plots/model_tt'" model/plot_model.gp
# writes STEM_training.png and STEM_bathtub.png, or the names in training_png and bathtub_png

if (!exists("trace")) trace = 'training_trace.txt'
if (!exists("bathtub")) bathtub = 'bathtub.txt'
if (!exists("stem")) stem = 'model'
if (!exists("heading")) heading = 'long channel with aggressor'

set terminal pngcairo size 800,600 font 'Sans,10'

# Codes and state against time, each held until it changes
set output (exists("training_png") ? training_png : stem.'_training.png')
set multiplot layout 3,1 title 'Training of wire 0, '.heading
set grid
set key top left box opaque
set lmargin 10
set xrange [0:*]
set ylabel 'Delay code'
plot trace using 1:2 with steps linewidth 1.5 linecolor 'web-blue' title 'delay\_even', \
     trace using 1:3 with steps linewidth 1.5 linecolor 'dark-red' title 'delay\_odd'
set ylabel 'Trim code'
plot trace using 1:4 with steps linewidth 1.5 linecolor 'web-blue' title 'trim\_even', \
     trace using 1:5 with steps linewidth 1.5 linecolor 'dark-red' title 'trim\_odd'
set ylabel 'State'
unset key
set xlabel 'Time from reset release (us)'
set yrange [-0.5:7.5]
set ytics ('reset' 0, 'offset' 1, 'activity' 2, 'phase' 3, 'threshold' 4, 'verify' 5, 'alignment' 6, 'trained' 7)
plot trace using 1:6 with steps linewidth 1.5 linecolor 'dark-green' notitle
unset multiplot

# Estimated BER against phase, with the 1e-12 line
reset
set terminal pngcairo size 800,500 font 'Sans,10'
set output (exists("bathtub_png") ? bathtub_png : stem.'_bathtub.png')
set title 'Estimated BER of wire 0, even slicer, '.heading
set xlabel 'Phase from the trained sampling instant (UI)'
set ylabel 'Estimated BER'
set logscale y
set format y '10^{%L}'
set yrange [1e-18:1]
set xrange [-1:1]
set grid
unset key
set arrow from -1, 1e-12 to 1, 1e-12 nohead dashtype 2 linecolor 'gray40'
plot bathtub using 1:2 with lines linewidth 2 linecolor 'web-blue'
