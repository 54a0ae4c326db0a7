curves = ARG1
gain = ARG2
out = ARG3
run = ARG4
if (ARGC < 4) exit error "usage: gnuplot -c plots/tuning.gp CURVES GAIN OUT.png RUN"

# INPUT CHECK
do for [table in curves." ".gain] {
    undefine STATS_*
    stats table using 2:3 nooutput
    if (!exists("STATS_records") || STATS_records < 2 || STATS_invalid > 0) {
        exit error sprintf("tuning.gp: %s is missing, empty or garbled", table)
    }
}
stats curves using 2:3 nooutput
blocks = STATS_blocks
f_top = 2 * ceil(STATS_max_y / 2)
stats gain using 1 nooutput
if (STATS_blocks != blocks) exit error sprintf("tuning.gp: %s and %s hold different bands", curves, gain)
array band[blocks]
do for [i = 1:blocks] {
    stats curves index (i - 1) using 1 nooutput
    if (STATS_min != STATS_max) {
        exit error sprintf("tuning.gp: block %d of %s mixes bands", i, curves)
    }
    band[i] = int(STATS_min)
}

# STYLE
# Neighbouring bands share a colour and differ by dash, so 16 bands need eight colours.
array ramp[8] = [0x2a1a8c, 0x1f5fd0, 0x0098b8, 0x2a9d3f, 0x8c9a00, 0xe08a00, 0xd0401c, 0x8c1230]
colour(b) = ramp[int(b / 2) % 8 + 1]
dash(b) = (b % 2 == 0) ? 1 : 2

set terminal pngcairo noenhanced size 900,720 font "sans,11" linewidth 1.5
set output out
set multiplot title sprintf("Ring VCO tuning curves, %d bands\n%s", blocks, run) font "sans,12"
set grid lc rgb "#cccccc"
set xrange [0.26:0.70]
set xtics 0.05 format "%.2f"
set lmargin at screen 0.09
set rmargin at screen 0.81

# FREQUENCY
set tmargin at screen 0.88
set bmargin at screen 0.52
set format x ""
set ylabel "f (GHz)"
set yrange [0:f_top]
set key outside right top vertical Left reverse samplen 2.5 spacing 1.05 title "band"
set arrow 1 from graph 0, first 4.0 to graph 1, first 4.0 nohead lc rgb "#909090" dt 3
set arrow 2 from graph 0, first 7.0 to graph 1, first 7.0 nohead lc rgb "#909090" dt 3
set link y2
set y2tics ("4.0" 4.0, "7.0" 7.0) nomirror scale 0 font "sans,9" textcolor rgb "#707070"
plot for [i = 1:blocks] curves index (i - 1) using 2:3 with lines \
     lc rgb colour(band[i]) dt dash(band[i]) title sprintf("%d", band[i])

# LOCAL GAIN
unset arrow
unset y2tics
unset link y2
unset key
set tmargin at screen 0.48
set bmargin at screen 0.09
set format x "%.2f"
set xlabel "vctrl / vdd (pump window 0.28 to 0.68)"
set ylabel "local Kvco (GHz/V)"
set yrange [0:*]
plot for [i = 1:blocks] gain index (i - 1) using 2:3 with lines \
     lc rgb colour(band[i]) dt dash(band[i]) notitle

unset multiplot
