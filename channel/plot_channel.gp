# Insertion loss and far-end crosstalk of the channel models, 0 to 20 GHz.
# Data from: scrim_channel --netlists channel/netlists --plot-data build/channel/channel_loss.dat
# Run from the repository root: gnuplot channel/plot_channel.gp
if (!exists("data")) data = "build/channel/channel_loss.dat"
if (!exists("output")) output = "doc/plots/channel_loss.png"

set terminal pngcairo size 800,500 font "sans,10"
set output output
set title "Channel models in a 50 ohm system, without pads"
set xlabel "Frequency (GHz)"
set ylabel "dB"
set xrange [0:20]
set yrange [-50:0]
set grid
set key bottom right box opaque
set arrow from 6,-50 to 6,0 nohead dashtype 3 linecolor "gray40"

plot data using 1:2 with lines linewidth 2 linecolor "web-blue" title "short, 10 mm, ladder", \
     data using 1:7 with lines dashtype 2 linecolor "web-blue" title "short, distributed line", \
     data using 1:3 with lines linewidth 2 linecolor "dark-red" title "long, 40 mm, ladder", \
     data using 1:8 with lines dashtype 2 linecolor "dark-red" title "long, distributed line", \
     data using 1:5 with lines linewidth 2 linecolor "dark-green" title "far-end crosstalk, ladder", \
     data using 1:9 with lines dashtype 2 linecolor "dark-green" title "far-end crosstalk, distributed pair"
