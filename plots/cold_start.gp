trace = ARG1
out = ARG2
run = ARG3
if (ARGC < 3) exit error "usage: gnuplot -c plots/cold_start.gp TRACE OUT.png RUN"

# INPUT CHECK
set datafile columnheaders
array needed[4] = ["f_ring_ghz", "vctrl_v", "vcp_v", "band"]
do for [i = 1:4] {
    undefine STATS_*
    stats trace using "t_us":needed[i] nooutput
    if (!exists("STATS_records") || STATS_records < 2 || STATS_invalid > 0) {
        exit error sprintf("cold_start.gp: %s is missing, empty or garbled (%s)", trace, needed[i])
    }
}
stats trace using "t_us" nooutput
t_end = STATS_max

# the lock flag's first rise, drawn in every panel
undefine STATS_*
stats trace using (column("lock") > 0 ? column("t_us") : NaN) nooutput
t_lock = exists("STATS_min") ? STATS_min : NaN

# STYLE
set terminal pngcairo noenhanced size 820,760 font "sans,11" linewidth 1.5
set output out
set multiplot title sprintf("Cold start at N = 28 (model)\n%s", run) font "sans,12"
set grid lc rgb "#cccccc"
set xrange [0:t_end]
set lmargin at screen 0.10
set rmargin at screen 0.82
set format x ""
set key outside right top vertical Left reverse samplen 2.5
if (t_lock == t_lock) {
    set arrow 1 from first t_lock, graph 0 to first t_lock, graph 1 nohead lc rgb "#909090" dt 3
}

# RING FREQUENCY
set tmargin at screen 0.88
set bmargin at screen 0.64
set ylabel "f ring (GHz)"
if (t_lock == t_lock) {
    set label 1 "lock flag" at first t_lock, graph 0.08 right offset -0.5, 0 \
        font "sans,9" tc rgb "#707070"
}
plot trace using "t_us":"f_ring_ghz" with lines lc rgb "#1f5fd0" notitle
unset label

# CONTROL VOLTAGE
set tmargin at screen 0.61
set bmargin at screen 0.37
set ylabel "voltage (V)"
plot trace using "t_us":"vctrl_v" with lines lc rgb "#1f5fd0" title "vctrl", \
     trace using "t_us":"vcp_v" with lines lc rgb "#d0401c" dt 2 title "vcp"

# BAND CODE
set tmargin at screen 0.34
set bmargin at screen 0.10
set format x "%g"
set xlabel "time from power-up (us)"
set ylabel "band code"
set yrange [-0.5:15.5]
set ytics 0, 2, 15
plot trace using "t_us":"band" with steps lc rgb "#2a9d3f" notitle

unset multiplot
