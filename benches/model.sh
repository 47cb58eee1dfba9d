#!/usr/bin/env bash
# model: the SystemVerilog model against the transistors, S21 at 5.5 GHz
# The model's parameters are made in this run, at the corner that signoff
# runs it at: the modelparams deck on the schematic blocks, because an
# extraction renames the devices that it reads, then model/params.py with
# the drawn cells' wiring from the extraction in $SIGNOFF_NETLIST. The wake
# envelope is copied from the committed model/params_<corner>.svh, because
# a command bench cannot share the wake bench's run (S21 does not use it).
# The transistors run through $SIGNOFF_HEADER and $SIGNOFF_NETLIST. The
# committed parameters are held to the same transistors, so a circuit
# changed without `make model-params` is seen. Errors are absolute values,
# because a max-only row met by a negative error fails.
set -euo pipefail

fail() { echo "model: $*" >&2; exit 1; }

# ngspice's log: an error voids the run
spice_ok() {
  if grep -Eq '^\s*(Error|ERROR|error:)|simulation\(s\) aborted|Timestep too small' "$1"; then
    fail "ngspice reported an error on $2; see $PWD/$1"
  fi
}

# the number printed as "NAME = number" in FILE
figure() {
  local v
  v=$(awk -v n="$2" '$1 == n && $2 == "=" {print $3}' "$1" | tail -n 1)
  [[ "$v" =~ ^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "no figure $2 in $PWD/$1"
  echo "$v"
}

absdiff() {
  awk -v a="$1" -v b="$2" 'BEGIN {d = a - b; printf "%.6g", (d < 0 ? -d : d)}'
}

# the testbench with DIR/params.svh, its output in LOG; no params.svh lies in
# the run folder itself, because Icarus searches there before -I
model_run() {
  iverilog -g2012 -s model_tb -I "$1" -o "$1/model.vvp" "$root/model/liawake_lna.sv" "$root/benches/model_tb.sv" \
    > "$2" 2>&1 || fail "iverilog could not compile the model with $1/params.svh; see $PWD/$2"
  vvp -n "$1/model.vvp" >> "$2" 2>&1 || fail "the model's run failed with $1/params.svh; see $PWD/$2"
}

for v in SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST; do
  [ -n "${!v:-}" ] || fail "$v is not set: run this bench through signoff (signoff sim signoff/liawake.toml model ...)"
done
for tool in ngspice iverilog vvp python3; do
  command -v "$tool" >/dev/null 2>&1 || fail "$tool is not on PATH"
done
python3 -c 'import numpy' 2>/dev/null || fail "python3 has no numpy, which model/params.py needs"
root=$PWD
committed="model/params_${SIGNOFF_CORNER}.svh"
[ -f "$committed" ] || fail "corner ${SIGNOFF_CORNER} has no committed parameters: no $committed (make model-params writes them)"
for f in benches/modelparams.sp benches/hbts.inc; do
  [ -f "$f" ] || fail "no $f"
done
header=$(realpath "$SIGNOFF_HEADER")
netlist=$(realpath "$SIGNOFF_NETLIST")
cd "$SIGNOFF_DIR"

# the schematic blocks
blocks=$(awk 'tolower($1) == ".subckt" {print $2}' "$netlist")
[ -n "$blocks" ] || fail "no subcircuit in $netlist"
for b in $blocks; do
  [ -f "$root/ip/$b.sp" ] || fail "block $b of $netlist has no schematic ip/$b.sp"
done

# device quantities on them
awk -v header="$header" -v blocks="$blocks" -v root="$root" '
  NR == 1 { print; print ".include \"" header "\""; next }
  $1 == ".include" && $2 == "ip/lna_top.sp" {
    n = split(blocks, list, /[ \n]+/)
    for (i = 1; i <= n; i++) if (list[i] != "") print ".include \"" root "/ip/" list[i] ".sp\""
    print ".include \"" root "/ip/lna_top.sp\""
    top++
    next
  }
  $1 == ".include" && $2 == "hbts.inc" {
    while ((getline line < (root "/benches/hbts.inc")) > 0) print line
    hbts++
    next
  }
  { print }
  END { exit !(top == 1 && hbts == 1) }' "$root/benches/modelparams.sp" > modelparams.sp \
  || fail "benches/modelparams.sp does not include ip/lna_top.sp and hbts.inc once each"
ngspice -b modelparams.sp > modelparams.log 2>&1 || fail "ngspice failed on the modelparams deck; see $PWD/modelparams.log"
spice_ok modelparams.log "the modelparams deck"

# the transistors: 50 ohm ports, the reference as in sparams
cat > s21.sp <<EOF
* model bench: lna_top at 3, 5.5 and 8 GHz, 50 ohm ports
.include "$header"
.include "$netlist"
.include "$root/ip/lna_top.sp"
vdd vdd 0 {vdd}
ven en 0 {vdd}
iref 0 iref dc 100u
v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 rfout 0 dc 0 ac 0 portnum 2 z0 50
x1 vdd 0 rfin rfout en iref lna_top
.control
op
* indices 0, 1, 2
sp lin 3 3e9 8e9 0
let s21 = db(s_2_1)
let rzin = real(50*(1+s_1_1)/(1-s_1_1))
let a = s21[0]
let b = s21[1]
let c = s21[2]
let r5 = rzin[1]
let r8 = rzin[2]
echo "s21_3_db = \$&a"
echo "s21_5p5_db = \$&b"
echo "s21_8_db = \$&c"
echo "rezin_5p5_ohm = \$&r5"
echo "rezin_8_ohm = \$&r8"
* Av1 as the sparams bench takes it
ac lin 3 3e9 8e9
let av1 = db(v(x1.cd)/v(x1.xin.b1))
let a = av1[0]
let b = av1[1]
let c = av1[2]
echo "av1_3_db = \$&a"
echo "av1_5p5_db = \$&b"
echo "av1_8_db = \$&c"
.endc
.end
EOF
ngspice -b s21.sp > s21.log 2>&1 || fail "ngspice failed on the transistors' S21; see $PWD/s21.log"
spice_ok s21.log "the transistors' S21"

# this run's parameters
mkdir -p made
(cd "$root" && python3 model/params.py --corner "$SIGNOFF_CORNER" --vdd "$SIGNOFF_VDD" --temp "$SIGNOFF_TEMP" \
   --params "$SIGNOFF_DIR/modelparams.log" --wake-from "$committed" --sparams "$SIGNOFF_DIR/s21.log" \
   --input-netlist "$netlist" --bias-netlist "$netlist" --work "$SIGNOFF_DIR/check" \
   --out "$SIGNOFF_DIR/made/params.svh") > params.log 2>&1 \
  || fail "model/params.py made no parameters; see $PWD/params.log"

# the model, with them and with the committed ones
model_run made model.log
mkdir -p shipped
ln -sf "$root/$committed" shipped/params.svh
model_run shipped shipped.log

for f in 3 5p5 8; do
  sim=$(figure s21.log "s21_${f}_db")
  mod=$(figure model.log "model_s21_${f}_db")
  echo "sim_s21_${f}_db = $sim"
  echo "model_s21_${f}_db = $mod"
  if [ "$f" = 5p5 ]; then echo "s21_err_db = $(absdiff "$mod" "$sim")"; else echo "s21_err_${f}_db = $(absdiff "$mod" "$sim")"; fi
done
sim=$(figure s21.log s21_5p5_db)
ship=$(figure shipped.log model_s21_5p5_db)
echo "shipped_s21_5p5_db = $ship"
echo "shipped_s21_err_db = $(absdiff "$ship" "$sim")"
for n in model_wake_ns model_av1_3_db model_av1_5p5_db model_av1_8_db model_rezin_5p5_ohm \
         model_rezin_8_ohm model_port_s21_5p5_db model_port_wake_ns model_port_sleep_ns; do
  echo "$n = $(figure model.log "$n")"
done
