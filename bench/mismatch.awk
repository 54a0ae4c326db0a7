# mismatch.awk: rewrites a netlist with a threshold offset on every transistor, for the benches
# that run fixed-seed mismatch samples (bench/pfdcp, bench/duty). ASAP7 has no mismatch models,
# so each device's delvtrand is drawn here, by Pelgrom's area law:
#   delvtrand ~ N(0, sigma), sigma = sig2 * sqrt(2 * 20 nm / (nfin * l))
# with sig2 the one-sigma offset of a two-fin 20 nm device (corner param sigvt2). The draws come
# from a seeded generator (MINSTD Lehmer generator, Box-Muller), one stream a seed, in netlist
# order: a block that gains or loses a transistor moves the draws of those after it.
# A subcircuit that holds transistors and is referenced more than once is copied once a
# reference (NAME__1, NAME__2, ...), so that no two instances share a draw.
#
# Use: awk -v seed=S -v sig2=SIGVT2 -v tag=TAG -f bench/mismatch.awk NETLIST FILE... TOP
#   the files: the cells' netlist first, then level files (blocks/vco.sp), then the top lines of
#   a deck. Writes TAG.spice (every subcircuit, copies included), TAG.top (the lines outside any
#   subcircuit) and TAG.draws (device path, nfin, l, sigma, draw).
# Fails (exit 1, a message on stderr) on a transistor line (M or N, outside .control) of a model
# other than nmos_lvt and pmos_lvt, on one whose nfin or l it cannot read, on a line that already
# has a delvtrand, and when, after the rewrite, a subcircuit that holds transistors is still
# instantiated more than once over the hierarchy (top = 1).
# (In this BSIM-CMG a positive delvtrand raises the drain current: it lowers |Vt|.)
function si(s,   u, x, m) {
  s = tolower(s); m["f"]=1e-15; m["p"]=1e-12; m["n"]=1e-9; m["u"]=1e-6; m["m"]=1e-3; m["k"]=1e3
  if (!match(s, /^[-+]?[0-9.]+(e[-+]?[0-9]+)?/)) return ""
  x = substr(s, 1, RLENGTH); u = substr(s, RLENGTH + 1)
  if (u == "") return x + 0
  if (u in m) return x * m[u]
  return ""
}
# a value: a number with an SI suffix, {name} or {k*name} of a .param (else "")
function pval(v,   e, k) {
  if (v !~ /^\{.*\}$/) return si(v)
  e = substr(v, 2, length(v) - 2); gsub(/[ \t]/, "", e); k = 1
  if (match(e, /^[0-9.]+\*/)) { k = substr(e, 1, RLENGTH - 1) + 0; e = substr(e, RLENGTH + 1) }
  if (!(e in par)) return ""
  v = si(par[e]); return (v == "") ? "" : k * v
}
# model of a transistor line ("" for any other line): the last field that is not a parameter
function devmodel(t,   f, m, j) {
  if (t !~ /^[MmNn]/) return ""
  sub(/[ \t]+\$.*$/, "", t); m = split(t, f, /[ \t]+/)
  for (j = m; j > 1; j--) if (f[j] !~ /=/) return f[j]
  return "?"
}
function lvt(mdl) { mdl = tolower(mdl); return mdl == "nmos_lvt" || mdl == "pmos_lvt" }
# MINSTD (Park and Miller): x = 48271 x mod (2^31 - 1); exact in doubles
function urand() { st = (48271 * st) % 2147483647; return st / 2147483647 }
function grand(   u1, u2) { u1 = urand(); u2 = urand(); return sqrt(-2 * log(u1)) * cos(6.283185307179586 * u2) }
BEGIN { st = (seed * 7919 + 12345) % 2147483647; for (k = 0; k < 10; k++) urand() }
{ line[++n] = $0; file[n] = FILENAME }
FILENAME != prev { nf++; prev = FILENAME; fidx[n] = nf }
# parameters (any scope): .param a = b or .param a=b c=d
tolower($1) == ".param" { s = $0; sub(/^\.[pP][aA][rR][aA][mM][ \t]+/, "", s); gsub(/[ \t]*=[ \t]*/, "=", s)
  k2 = split(s, kv, /[ \t]+/); for (j = 1; j <= k2; j++) { split(kv[j], p, "="); par[p[1]] = p[2] } }
END {
  # subcircuits: body ranges, which hold transistors
  cur = ""; inctl = 0
  for (i = 1; i <= n; i++) {
    t = line[i]; w1 = tolower(substr(t, 1, 7))
    # lines of a .control block hold no devices
    w = tolower(t); sub(/[ \t].*$/, "", w)
    if (w == ".control") inctl = 1
    if (inctl) { ctl[i] = 1; if (w == ".endc") inctl = 0; continue }
    if (w1 == ".subckt") { split(t, f, /[ \t]+/); cur = f[2]; sstart[cur] = i; nsub++; sname[nsub] = cur; continue }
    if (tolower(substr(t, 1, 5)) == ".ends") { send[cur] = i; cur = ""; continue }
    mdl = devmodel(t)
    if (mdl != "" && !lvt(mdl)) {
      split(t, f, /[ \t]+/)
      print "mismatch: " file[i] ": transistor " (cur == "" ? "" : cur ".") f[1] " has model " mdl ", which has no mismatch here (only nmos_lvt and pmos_lvt)" > "/dev/stderr"
      exit 1
    }
    if (mdl != "") { if (cur != "") hasdev[cur] = 1; else topdev = 1 }
    if (t ~ /^[Xx]/) { m = split(t, f, /[ \t]+/); mdl = ""
      for (j = m; j > 1; j--) if (f[j] !~ /=/ && f[j] !~ /^\$/) { mdl = f[j]; break }
      xline[i] = mdl; xin[i] = cur }
  }
  # references to transistor-holding subcircuits, in file order: the k-th gets copy k (k > 1)
  for (i = 1; i <= n; i++) if ((i in xline) && (xline[i] in hasdev)) { nref[xline[i]]++; copyof[i] = nref[xline[i]] }
  # emit: subcircuits (copies where needed), then the top lines
  out = tag ".spice"; top = tag ".top"; dr = tag ".draws"
  printf "" > out; printf "" > top; printf "" > dr
  for (i = 1; i <= n; i++) {
    t = line[i]; w1 = tolower(substr(t, 1, 7))
    if (w1 == ".subckt") { split(t, f, /[ \t]+/); cur = f[2]; insub = 1
      ncop = (cur in hasdev && nref[cur] > 1) ? nref[cur] : 1
      # the body is written ncop times; the first copy here, the rest after .ends
      emit_sub(cur, ncop); i = send[cur]; cur = ""; continue }
    emit_line(t, i, "", top)
  }
  close(out); close(top); close(dr)
  check(out, top)
}
# every transistor once: the written files read back, the instance count of each subcircuit over
# the hierarchy (top = 1); a subcircuit with transistors reached more than once fails
function check(f1, f2,   fl, q, t, g, m, j, cur, mdl, e, hpar, hchi, hdev, cnt, c2, it, k, x, bad) {
  fl[1] = f1; fl[2] = f2
  for (q = 1; q <= 2; q++) {
    cur = ""; inctl = 0
    while ((getline t < fl[q]) > 0) {
      m = split(t, g)
      if (tolower(g[1]) == ".control") { inctl = 1; continue }
      if (tolower(g[1]) == ".endc") { inctl = 0; continue }
      if (inctl) continue
      if (tolower(g[1]) == ".subckt") { cur = g[2]; continue }
      if (tolower(g[1]) == ".ends") { cur = ""; continue }
      if (devmodel(t) != "") { if (cur != "") hdev[cur] = 1; continue }
      if (t ~ /^[Xx]/) { mdl = ""; for (j = m; j > 1; j--) if (g[j] !~ /=/) { mdl = g[j]; break }
        e++; hpar[e] = cur; hchi[e] = mdl }
    }
    close(fl[q])
  }
  cnt[""] = 1
  for (it = 0; it < 20; it++) {
    for (x in c2) delete c2[x]
    c2[""] = 1
    for (k = 1; k <= e; k++) if (hpar[k] in cnt) c2[hchi[k]] += cnt[hpar[k]]
    for (x in c2) cnt[x] = c2[x]
  }
  bad = 0
  for (x in hdev) if ((x in cnt) && cnt[x] > 1) { print "mismatch: subcircuit " x " with transistors is instantiated " cnt[x] " times" > "/dev/stderr"; bad = 1 }
  if (bad) exit 1
}
function emit_sub(nm, ncop,   c, j, suf, t) {
  for (c = 1; c <= ncop; c++) {
    suf = (ncop > 1) ? "__" c : ""
    for (j = sstart[nm]; j <= send[nm]; j++) {
      t = line[j]
      if (j == sstart[nm] && suf != "") { sub(/^\.[sS][uU][bB][cC][kK][tT][ \t]+[^ \t]+/, ".subckt " nm suf, t) }
      emit_line(t, j, nm suf, out)
    }
  }
}
function emit_line(t, i, where, dest,   f, m, j, nfin, l, lv, sg, d, nm, mdl) {
  if (!(i in ctl) && devmodel(t) != "") {
    if (t ~ /delvtrand/) { print "mismatch: " t " already has a delvtrand" > "/dev/stderr"; exit 1 }
    sub(/[ \t]+\$.*$/, "", t)
    m = split(t, f, /[ \t]+/); nfin = ""; l = ""
    for (j = 1; j <= m; j++) { if (f[j] ~ /^nfin=/) nfin = substr(f[j], 6); if (f[j] ~ /^l=/) l = substr(f[j], 3) }
    nfin = pval(nfin); lv = pval(l)
    if (nfin == "" || nfin != int(nfin) || nfin < 1 || lv == "" || lv <= 0) { print "mismatch: cannot read nfin and l of: " t > "/dev/stderr"; exit 1 }
    sg = sig2 * sqrt(2 * 20e-9 / (nfin * lv)); d = sg * grand()
    printf "%s delvtrand=%.6e\n", t, d > dest
    printf "%s%s%s %d %.4g %.6g %.6g\n", where, (where == "" ? "" : "."), f[1], nfin, lv, sg, d > dr
    return
  }
  if ((i in xline) && (xline[i] in hasdev) && nref[xline[i]] > 1) {
    mdl = xline[i]; m = split(t, f, /[ \t]+/)
    for (j = m; j > 1; j--) if (f[j] == mdl) { f[j] = mdl "__" copyof[i]; break }
    t = f[1]; for (j = 2; j <= m; j++) t = t " " f[j]
  }
  print t > dest
}
