* scrim_stimulus parallel --include bench/stimulus/tx_charge_words.inc --bits-file bench/stimulus/tx_charge.bits --words 24 --start 1266.667p --rail {vdd} --node word
vd0 word0 0 pwl(
+ 0 0
+ 3.266667e-09 0
+ 3.281667e-09 {vdd}
+ 3.93333366666667e-09 {vdd}
+ 3.94833366666667e-09 0
+ 4.60000033333333e-09 0
+ 4.61500033333333e-09 {vdd}
+ 5.266667e-09 {vdd}
+ 5.281667e-09 0
+ 7.266667e-09 0
+ 7.281667e-09 {vdd}
+ 9.93333366666667e-09 {vdd}
+ 9.94833366666667e-09 0
+ 1.1266667e-08 0
+ 1.1281667e-08 {vdd}
+ 1.19333336666667e-08 {vdd}
+ 1.19483336666667e-08 0
+ 1.39333336666667e-08 0
+ 1.39483336666667e-08 {vdd}
+ 1.46000003333333e-08 {vdd}
+ 1.46150003333333e-08 0
+ 1.5266667e-08 0
+ 1.5281667e-08 {vdd}
+ 1.66000003333333e-08 {vdd}
+ 1.66150003333333e-08 0
+ )
vd1 word1 0 pwl(
+ 0 0
+ 3.266667e-09 0
+ 3.281667e-09 {vdd}
+ 3.93333366666667e-09 {vdd}
+ 3.94833366666667e-09 0
+ 4.60000033333333e-09 0
+ 4.61500033333333e-09 {vdd}
+ 5.93333366666667e-09 {vdd}
+ 5.94833366666667e-09 0
+ 7.266667e-09 0
+ 7.281667e-09 {vdd}
+ 9.266667e-09 {vdd}
+ 9.281667e-09 0
+ 9.93333366666667e-09 0
+ 9.94833366666667e-09 {vdd}
+ 1.06000003333333e-08 {vdd}
+ 1.06150003333333e-08 0
+ 1.1266667e-08 0
+ 1.1281667e-08 {vdd}
+ 1.19333336666667e-08 {vdd}
+ 1.19483336666667e-08 0
+ 1.3266667e-08 0
+ 1.3281667e-08 {vdd}
+ 1.66000003333333e-08 {vdd}
+ 1.66150003333333e-08 0
+ )
vd2 word2 0 pwl(
+ 0 0
+ 2.60000033333333e-09 0
+ 2.61500033333333e-09 {vdd}
+ 5.93333366666667e-09 {vdd}
+ 5.94833366666667e-09 0
+ 6.60000033333333e-09 0
+ 6.61500033333333e-09 {vdd}
+ 7.266667e-09 {vdd}
+ 7.281667e-09 0
+ 9.93333366666667e-09 0
+ 9.94833366666667e-09 {vdd}
+ 1.19333336666667e-08 {vdd}
+ 1.19483336666667e-08 0
+ 1.39333336666667e-08 0
+ 1.39483336666667e-08 {vdd}
+ 1.46000003333333e-08 {vdd}
+ 1.46150003333333e-08 0
+ 1.59333336666667e-08 0
+ 1.59483336666667e-08 {vdd}
+ 1.66000003333333e-08 {vdd}
+ 1.66150003333333e-08 0
+ )
vd3 word3 0 pwl(
+ 0 0
+ 3.266667e-09 0
+ 3.281667e-09 {vdd}
+ 3.93333366666667e-09 {vdd}
+ 3.94833366666667e-09 0
+ 5.266667e-09 0
+ 5.281667e-09 {vdd}
+ 5.93333366666667e-09 {vdd}
+ 5.94833366666667e-09 0
+ 7.266667e-09 0
+ 7.281667e-09 {vdd}
+ 8.60000033333333e-09 {vdd}
+ 8.61500033333333e-09 0
+ 9.266667e-09 0
+ 9.281667e-09 {vdd}
+ 1.06000003333333e-08 {vdd}
+ 1.06150003333333e-08 0
+ 1.1266667e-08 0
+ 1.1281667e-08 {vdd}
+ 1.19333336666667e-08 {vdd}
+ 1.19483336666667e-08 0
+ 1.26000003333333e-08 0
+ 1.26150003333333e-08 {vdd}
+ 1.39333336666667e-08 {vdd}
+ 1.39483336666667e-08 0
+ 1.46000003333333e-08 0
+ 1.46150003333333e-08 {vdd}
+ )
vd4 word4 0 pwl(
+ 0 0
+ 1.93333366666667e-09 0
+ 1.94833366666667e-09 {vdd}
+ 3.266667e-09 {vdd}
+ 3.281667e-09 0
+ 3.93333366666667e-09 0
+ 3.94833366666667e-09 {vdd}
+ 6.60000033333333e-09 {vdd}
+ 6.61500033333333e-09 0
+ 7.266667e-09 0
+ 7.281667e-09 {vdd}
+ 8.60000033333333e-09 {vdd}
+ 8.61500033333333e-09 0
+ 1.06000003333333e-08 0
+ 1.06150003333333e-08 {vdd}
+ 1.19333336666667e-08 {vdd}
+ 1.19483336666667e-08 0
+ 1.26000003333333e-08 0
+ 1.26150003333333e-08 {vdd}
+ 1.3266667e-08 {vdd}
+ 1.3281667e-08 0
+ 1.46000003333333e-08 0
+ 1.46150003333333e-08 {vdd}
+ 1.5266667e-08 {vdd}
+ 1.5281667e-08 0
+ 1.59333336666667e-08 0
+ 1.59483336666667e-08 {vdd}
+ )
vd5 word5 0 pwl(
+ 0 0
+ 1.93333366666667e-09 0
+ 1.94833366666667e-09 {vdd}
+ 2.60000033333333e-09 {vdd}
+ 2.61500033333333e-09 0
+ 3.93333366666667e-09 0
+ 3.94833366666667e-09 {vdd}
+ 4.60000033333333e-09 {vdd}
+ 4.61500033333333e-09 0
+ 5.266667e-09 0
+ 5.281667e-09 {vdd}
+ 7.266667e-09 {vdd}
+ 7.281667e-09 0
+ 7.93333366666667e-09 0
+ 7.94833366666667e-09 {vdd}
+ 9.93333366666667e-09 {vdd}
+ 9.94833366666667e-09 0
+ 1.1266667e-08 0
+ 1.1281667e-08 {vdd}
+ 1.26000003333333e-08 {vdd}
+ 1.26150003333333e-08 0
+ 1.39333336666667e-08 0
+ 1.39483336666667e-08 {vdd}
+ 1.46000003333333e-08 {vdd}
+ 1.46150003333333e-08 0
+ 1.5266667e-08 0
+ 1.5281667e-08 {vdd}
+ 1.59333336666667e-08 {vdd}
+ 1.59483336666667e-08 0
+ 1.66000003333333e-08 0
+ 1.66150003333333e-08 {vdd}
+ )
vd6 word6 0 pwl(
+ 0 0
+ 1.266667e-09 0
+ 1.281667e-09 {vdd}
+ 1.93333366666667e-09 {vdd}
+ 1.94833366666667e-09 0
+ 3.266667e-09 0
+ 3.281667e-09 {vdd}
+ 3.93333366666667e-09 {vdd}
+ 3.94833366666667e-09 0
+ 4.60000033333333e-09 0
+ 4.61500033333333e-09 {vdd}
+ 5.266667e-09 {vdd}
+ 5.281667e-09 0
+ 5.93333366666667e-09 0
+ 5.94833366666667e-09 {vdd}
+ 6.60000033333333e-09 {vdd}
+ 6.61500033333333e-09 0
+ 7.266667e-09 0
+ 7.281667e-09 {vdd}
+ 1.19333336666667e-08 {vdd}
+ 1.19483336666667e-08 0
+ 1.59333336666667e-08 0
+ 1.59483336666667e-08 {vdd}
+ 1.66000003333333e-08 {vdd}
+ 1.66150003333333e-08 0
+ )
vd7 word7 0 pwl(
+ 0 0
+ 5.266667e-09 0
+ 5.281667e-09 {vdd}
+ 5.93333366666667e-09 {vdd}
+ 5.94833366666667e-09 0
+ 9.266667e-09 0
+ 9.281667e-09 {vdd}
+ 1.06000003333333e-08 {vdd}
+ 1.06150003333333e-08 0
+ 1.3266667e-08 0
+ 1.3281667e-08 {vdd}
+ 1.39333336666667e-08 {vdd}
+ 1.39483336666667e-08 0
+ 1.46000003333333e-08 0
+ 1.46150003333333e-08 {vdd}
+ 1.5266667e-08 {vdd}
+ 1.5281667e-08 0
+ )
