function fail(message) {
    print "tuning.awk: " FILENAME ": " message > "/dev/stderr"
    failed = 1
    exit 1
}

function number(text) {
    return text ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/
}

BEGIN {
    window_low = 0.28
    window_step = 0.05
    # kvco_cal takes the steps whose midpoints lie in 0.35..0.61 vdd, that is points 1 to 7,
    # which span the calibration's vlo..vhi
    cal_low = 0.35
    cal_high = 0.61
    if (curves == "" || gain == "") {
        print "usage: awk -v curves=F.txt -v gain=K.txt -f plots/tuning.awk RUN.LOG" > "/dev/stderr"
        failed = 1
        exit 2
    }
}

# POINTS
/^f_b[0-9]+_k[0-9]+_ghz[ \t]*=/ {
    split($1, name, /[_bk]+/)
    band = name[2] + 0
    point = name[3] + 0
    if (NF != 3 || !number($3)) fail("line " FNR ": '" $0 "' is garbled")
    if ($3 <= 0) fail("line " FNR ": frequency " $3 " is not positive")
    f[band, point] = $3
    if (!(band in first) || point < first[band]) first[band] = point
    if (!(band in last) || point > last[band]) last[band] = point
    if (!(band in count)) bands_seen++
    count[band]++
    next
}

# SUPPLY
/^tune_vdd_v[ \t]*=/ {
    if (NF != 3 || !number($3) || $3 <= 0) fail("line " FNR ": '" $0 "' is garbled")
    vdd = $3
}

END {
    if (failed) exit 1
    if (bands_seen == 0) fail("no f_bB_kK_ghz line")
    if (vdd == "") fail("no tune_vdd_v line")

    # bands ascending
    bands = 0
    for (b in count) order[++bands] = b + 0
    for (i = 2; i <= bands; i++)
        for (j = i; j > 1 && order[j - 1] > order[j]; j--) {
            swap = order[j]; order[j] = order[j - 1]; order[j - 1] = swap
        }

    printf "" > curves
    printf "" > gain
    for (i = 1; i <= bands; i++) {
        b = order[i]
        if (count[b] < 2) fail("band " b " has fewer than two points")
        if (last[b] - first[b] + 1 != count[b]) fail("band " b " has a gap in its points")
        if (i > 1) { printf "\n\n" > curves; printf "\n\n" > gain }
        kmin = ""; kmax = ""
        for (k = first[b]; k <= last[b]; k++) {
            x = window_low + window_step * k
            printf "%d %.4f %.6g\n", b, x, f[b, k] > curves
            if (k == first[b]) continue

            # Kvco = df / dvctrl, vctrl = x * vdd
            xmid = x - window_step / 2
            kvco = (f[b, k] - f[b, k - 1]) / (window_step * vdd)
            printf "%d %.4f %.6g\n", b, xmid, kvco > gain
            if (xmid < cal_low || xmid > cal_high) continue
            if (kmin == "" || kvco < kmin) kmin = kvco
            if (kmax == "" || kvco > kmax) kmax = kvco
        }
        line = sprintf("band %d: f %.6g..%.6g GHz", b, f[b, first[b]], f[b, last[b]])
        if (kmin != "") line = line sprintf(", kvco_cal min %.6g max %.6g GHz/V", kmin, kmax)
        print line
    }
    close(curves)
    close(gain)
}
