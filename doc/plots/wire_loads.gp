# Margin scan of the wire-load study, from doc/plots/wire_loads.txt
# gnuplot doc/plots/wire_loads.gp writes doc/plots/wire_loads.png

if (!exists("data")) data = 'doc/plots/wire_loads.txt'
if (!exists("output")) output = 'doc/plots/wire_loads.png'

titles = "'Eye height, long (mV, schematic)' 'Eye width, long (UI, schematic)' 'Opening at 1e-12, long (UI, model)' 'Opening at 1e-12, short (UI, model)' 'Offset after trim (mV, schematic)' 'Delay range (UI, schematic)' 'Largest delay step (ps, schematic)' 'Reset to trained, long (us, model)'"

set terminal pngcairo size 1100,560 font 'Sans,9'
set output output
set multiplot layout 2,4 title "Margins with the stated wire loads (wire\\_x = 1, blue) and doubled (wire\\_x = 2, orange); dashed: the limit"
set style fill solid 0.8 border -1
set boxwidth 0.3
set xrange [-0.6:2.6]
set xtics ('tt' 0, 'ss' 1, 'ff' 2)
set yrange [0:*]
set offsets 0, 0, graph 0.1, 0
set grid ytics
unset key

# A missing figure (not run) is written as a dash and leaves its bar out. The limit is
# drawn as an arrow across the panel, and its dots keep it inside the autoscaled range.
set datafile missing '-'

do for [panel = 0:7] {
  set title word(titles, panel + 1)
  stats data index panel using 5 nooutput
  unset arrow
  set arrow from -0.6, STATS_max to 2.6, STATS_max nohead dashtype 2 linewidth 1.5 linecolor 'gray30' front
  plot data index panel using ($1 - 0.16):3 with boxes linecolor 'web-blue', \
       '' index panel using ($1 + 0.16):4 with boxes linecolor 'dark-orange', \
       '' index panel using 1:5 with dots linecolor 'gray30'
}
unset multiplot
