#!/usr/bin/env bash
# crossings: each block's shortest bench with the passives crossed against the transistors
# The sign-off's corners tie the passives to the transistors; slow_bcs (ss
# MOS, wcs HBT, bcs resistors and capacitors) and fast_wcs (ff MOS, bcs HBT,
# wcs resistors and capacitors) cross them. The configurations with these
# corners go under build/, because CI signs off every configuration in
# signoff/.
set -euo pipefail

fail() { echo "crossings: $*" >&2; exit 2; }

command -v signoff >/dev/null 2>&1 || fail "signoff is not on PATH"
for f in signoff/core.toml signoff/liawake.toml build/gds/lna_input.gds build/gds/lna_bias.gds \
         build/extracted/lna_bias.merged.spice; do
  [ -f "$f" ] || fail "no $f (make extracted makes the drawn cells' files)"
done

out=build/crossings
rm -rf "$out"
mkdir -p "$out"

# the crossed corners
corners() {
  cat <<EOF
include = "$1"

[[corner]]
name = "slow_bcs"
process = "ss"
hbt = "wcs"
res = "bcs"
cap = "bcs"
vdd = 1.35
temp = 85

[[corner]]
name = "fast_wcs"
process = "ff"
hbt = "bcs"
res = "wcs"
cap = "wcs"
vdd = 1.65
temp = -40
EOF
}
corners signoff/core.toml > "$out/core.toml"
corners signoff/liawake.toml > "$out/liawake.toml"
for c in core liawake; do
  signoff validate "$out/$c.toml" > "$out/$c.validate.log" 2>&1 \
    || { cat "$out/$c.validate.log" >&2; fail "signoff refused $out/$c.toml"; }
done

box=(--at vdd=1.35,1.65 --at temp=-40,85)
runs=()
missed=()

# NAME CONFIG CORNER BENCHES [OPTIONS]
run() {
  local name=$1 config=$2 corner=$3 benches=$4
  shift 4
  runs+=("$name")
  echo "crossings: $name: signoff sim $config $benches --corner $corner $* --samples 0 -j 1"
  signoff sim "$config" $benches --corner "$corner" "$@" --samples 0 -j 1 --out "$out/$name" \
    > "$out/$name.log" 2>&1 || missed+=("$name (signoff sim exited $?; see $out/$name.log)")
}

for corner in slow fast slow_bcs fast_wcs; do
  run "blocks.$corner" "$out/core.toml" "$corner" "input_alone bias_alone" "${box[@]}"
done
for corner in slow_bcs fast_wcs; do
  run "macro.$corner" "$out/liawake.toml" "$corner" "sparams off"
done

for name in "${runs[@]}"; do
  echo
  echo "## $name"
  echo
  if [ -f "$out/$name/spec/table.md" ]; then
    cat "$out/$name/spec/table.md"
  else
    echo "no table: the run ended before judging; see $out/$name.log"
    missed+=("$name (no table)")
  fi
  echo
  grep -E '^(input_alone|bias_alone|sparams|off) ' "$out/$name.log" || echo "no figures in $out/$name.log"
done

echo
if [ ${#missed[@]} -gt 0 ]; then
  printf 'crossings: missed a row or failed: %s\n' "${missed[@]}"
  exit 1
fi
echo "crossings: every row met in ${#runs[@]} runs"
