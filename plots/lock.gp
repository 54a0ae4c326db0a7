transistors = ARG1
model = ARG2
out = ARG3
run = ARG4
if (ARGC < 4) exit error "usage: gnuplot -c plots/lock.gp TRANSISTORS MODEL OUT.png RUN"

# INPUT CHECK
set datafile columnheaders
do for [table in transistors." ".model] {
    undefine STATS_*
    stats table using "cycle":"pe_ps" nooutput
    if (!exists("STATS_records") || STATS_records < 2 || STATS_invalid > 0) {
        exit error sprintf("lock.gp: %s is missing, empty or garbled", table)
    }
}

# PLOT
set terminal pngcairo noenhanced size 860,460 font "sans,11" linewidth 1.5
set output out
set title sprintf("Lock transient after a 10 degree step, N = 28\n%s", run) font "sans,12"
set grid lc rgb "#cccccc"
set key outside right top vertical Left reverse samplen 3
set xlabel "reference cycles from the first comparison"
set ylabel "phase error at the detector (ps)"
set xrange [0:*]
set xzeroaxis lc rgb "#909090"
plot transistors using "cycle":"pe_ps" with lines lc rgb "#1f5fd0" lw 2 title "transistors", \
     model using "cycle":"pe_ps" with lines lc rgb "#d0401c" dt 2 lw 1.5 title "model"
