* scrim_stimulus parallel --include bench/stimulus/tx_prbs7_words.inc --skip 88 --words 8 --start 1266.667p --rail {vdd} --node word
vd0 word0 0 pwl(
+ 0 0
+ 1.266667e-09 0
+ 1.281667e-09 {vdd}
+ 2.60000033333333e-09 {vdd}
+ 2.61500033333333e-09 0
+ 3.93333366666667e-09 0
+ 3.94833366666667e-09 {vdd}
+ 4.60000033333333e-09 {vdd}
+ 4.61500033333333e-09 0
+ )
vd1 word1 0 pwl(
+ 0 0
+ 1.266667e-09 0
+ 1.281667e-09 {vdd}
+ 1.93333366666667e-09 {vdd}
+ 1.94833366666667e-09 0
+ 2.60000033333333e-09 0
+ 2.61500033333333e-09 {vdd}
+ 3.266667e-09 {vdd}
+ 3.281667e-09 0
+ 3.93333366666667e-09 0
+ 3.94833366666667e-09 {vdd}
+ 4.60000033333333e-09 {vdd}
+ 4.61500033333333e-09 0
+ 5.93333366666667e-09 0
+ 5.94833366666667e-09 {vdd}
+ )
vd2 word2 0 pwl(
+ 0 0
+ 2.60000033333333e-09 0
+ 2.61500033333333e-09 {vdd}
+ 4.60000033333333e-09 {vdd}
+ 4.61500033333333e-09 0
+ )
vd3 word3 0 pwl(
+ 0 0
+ 1.93333366666667e-09 0
+ 1.94833366666667e-09 {vdd}
+ 3.266667e-09 {vdd}
+ 3.281667e-09 0
+ 3.93333366666667e-09 0
+ 3.94833366666667e-09 {vdd}
+ 4.60000033333333e-09 {vdd}
+ 4.61500033333333e-09 0
+ 5.266667e-09 0
+ 5.281667e-09 {vdd}
+ )
vd4 word4 0 pwl(
+ 0 0
+ 3.266667e-09 0
+ 3.281667e-09 {vdd}
+ 4.60000033333333e-09 {vdd}
+ 4.61500033333333e-09 0
+ 5.266667e-09 0
+ 5.281667e-09 {vdd}
+ 5.93333366666667e-09 {vdd}
+ 5.94833366666667e-09 0
+ )
vd5 word5 0 pwl(
+ 0 0
+ 1.266667e-09 0
+ 1.281667e-09 {vdd}
+ 2.60000033333333e-09 {vdd}
+ 2.61500033333333e-09 0
+ 3.93333366666667e-09 0
+ 3.94833366666667e-09 {vdd}
+ 5.266667e-09 {vdd}
+ 5.281667e-09 0
+ )
vd6 word6 0 pwl(
+ 0 0
+ 1.266667e-09 0
+ 1.281667e-09 {vdd}
+ 4.60000033333333e-09 {vdd}
+ 4.61500033333333e-09 0
+ )
vd7 word7 0 pwl(
+ 0 0
+ 1.93333366666667e-09 0
+ 1.94833366666667e-09 {vdd}
+ 3.266667e-09 {vdd}
+ 3.281667e-09 0
+ 5.93333366666667e-09 0
+ 5.94833366666667e-09 {vdd}
+ )
