table = ARG1
out = ARG2
run = ARG3
if (ARGC < 3) exit error "usage: gnuplot -c plots/phase_noise.gp TABLE OUT.png RUN"

# sources, their names in the key and their colours
array column_name[8] = ["total_dbc", "ring_dbc", "ring_bias_dbc", "pump_dbc", "bias_gen_dbc", \
                        "rp_dbc", "reference_dbc", "divider_dbc"]
array source[8] = ["total", "ring", "ring_bias", "pump", "bias_gen", "Rp", "ref_buffer", \
                   "fb driver"]
array colour[8] = [0x000000, 0x1f5fd0, 0x0098b8, 0xd0401c, 0xe08a00, 0x2a9d3f, 0x8c1230, 0x7a5cc0]
width(i) = (i == 1) ? 2.5 : 1.5
dash(i) = (i > 6) ? 2 : 1

# INPUT CHECK
set datafile columnheaders
do for [i = 1:8] {
    undefine STATS_*
    stats table using "f_hz":column_name[i] nooutput
    if (!exists("STATS_records") || STATS_records < 2 || STATS_invalid > 0 || STATS_min_x <= 0) {
        exit error sprintf("phase_noise.gp: %s is missing, empty or garbled (%s)", table, column_name[i])
    }
}

# PLOT
set terminal pngcairo noenhanced size 860,520 font "sans,11" linewidth 1.5
set output out
set title sprintf("Phase noise by source at 7 GHz, N = 28, closed loop (model, an estimate)\n%s", run) \
    font "sans,12"
set grid xtics mxtics ytics lc rgb "#cccccc", lc rgb "#ececec"
set logscale x 10
set autoscale xfix
set xtics ("100 kHz" 1e5, "1 MHz" 1e6, "10 MHz" 1e7, "100 MHz" 1e8, "1 GHz" 1e9)
set mxtics 10
set xlabel "offset frequency"
set ylabel "L(f) (dBc/Hz)"
set key outside right top vertical Left reverse samplen 3
plot for [i = 1:8] table using "f_hz":column_name[i] with lines \
     lc rgb colour[i] lw width(i) dt dash(i) title source[i]
