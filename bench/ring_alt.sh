# shellcheck shell=bash
# The ring table at the corner's other temperature end, for the model's temperature ramp
# (balro_model ramp). Sourced by bench/model after bench/measure.sh; runs meas_ring's decks with a
# copy of the corner's header whose .temp is the other end, and appends ring_alt_temp and
# ring_alt_f rows to the parameter file.

# the other temperature end of a corner: ss runs hot and ff cold; tt has none
ring_alt_temp() {
  case $SIGNOFF_CORNER in
    ss) echo -40 ;;
    ff) echo 125 ;;
    *) echo "" ;;
  esac
}

meas_ring_alt() {  # $1 temperature (C)
  local t=$1 hdr=$SIGNOFF_DIR/header_t$1.sp alt=$SIGNOFF_DIR/params_t$1.txt
  sed "s/^\.temp .*/.temp $t/" "$SIGNOFF_HEADER" > "$hdr"
  [ "$(grep -c '^\.temp ' "$hdr")" = 1 ] && grep -q "^\.temp $t\$" "$hdr" \
    || die "ring_alt: the header $SIGNOFF_HEADER has no single .temp line to set to $t"
  # the same decks at the other end, their table into a file of its own
  (
    SIGNOFF_HEADER=$hdr
    PARAMS=$alt
    : > "$PARAMS"
    meas_ring
  ) || die "ring_alt: the ring table at $t C failed"
  # meas_ring recorded its time as 'ring'; this one is ring_alt
  sed -i '$ s/^ring /ring_alt /' measure_times.txt
  grep -q '^ring_vpts ' "$alt" || die "ring_alt: no ring_vpts in $alt"
  [ "$(awk '$1 == "ring_vpts"' "$alt")" = "$(awk '$1 == "ring_vpts"' "$PARAMS")" ] \
    || die "ring_alt: the grid at $t C differs from the corner's"
  {
    echo "# ring at the other temperature end ($t C): the short form's decks with .temp $t (bench/ring_alt.sh);"
    echo "# the plates started at the corner's levels; $(grep -m1 'differ by' "$alt" | sed 's/^# //')"
    echo "ring_alt_temp $t"
    awk '$1 == "ring_f" { $1 = "ring_alt_f"; print }' "$alt"
  } >> "$PARAMS"
  [ "$(grep -c '^ring_alt_f ' "$PARAMS")" = 16 ] || die "ring_alt: not all 16 bands at $t C"
}
