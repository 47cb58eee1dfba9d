#!/usr/bin/env bash
# model: the SystemVerilog model against the transistors, at the corner that
# signoff runs it at (SIGNOFF_CORNER, with its own vdd and temp).
# Prints (locked name): s21_err_db = |S21_model - S21_transistors| at 5.5 GHz
# in dB, an absolute value (a max-only row met by a negative error fails);
# and, not gated: s21_err_3_db, s21_err_8_db (the same at 3 and 8 GHz),
# sim_s21_{3,5p5,8}_db, model_s21_{3,5p5,8}_db, model_wake_ns (the fitted
# envelope's 1 dB point), and the model's own figures that model_tb.sv
# prints (Av1, Re[Zin], the ports' gain, wake and sleep).
#
# 1. The transistors: an sp analysis of lna_top at 3, 5.5 and 8 GHz with
#    50 ohm ports and the bench's 100 uA reference, as benches/sparams.sp,
#    on $SIGNOFF_HEADER (the corner's models, vdd, temp) and
#    $SIGNOFF_NETLIST (the blocks, the drawn ones extracted).
# 2. The model: model/liawake_lna.sv with this corner's committed
#    model/params_<corner>.svh, under Icarus (benches/model_tb.sv).
# It ends non-zero, with a line that says why, when a tool or the corner's
# parameters are missing, or either simulation fails or prints no figure.
set -euo pipefail

fail() { echo "model: $*" >&2; exit 1; }
for v in SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST; do
  [ -n "${!v:-}" ] || fail "$v is not set: run this bench through signoff (signoff sim signoff/liawake.toml model ...)"
done
for tool in ngspice iverilog vvp; do
  command -v "$tool" >/dev/null 2>&1 || fail "$tool is not on PATH"
done
root=$PWD
params="$root/model/params_${SIGNOFF_CORNER}.svh"
[ -f "$params" ] || fail "corner ${SIGNOFF_CORNER} has no parameters: no model/params_${SIGNOFF_CORNER}.svh (make model-params writes them)"
cd "$SIGNOFF_DIR"

# ---- 1. the transistors ---------------------------------------------------
cat > s21.sp <<EOF
* model bench: S21 of lna_top at 3, 5.5 and 8 GHz, 50 ohm ports
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$root/ip/lna_top.sp"
vdd vdd 0 {vdd}
ven en 0 {vdd}
iref 0 iref dc 100u
v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 rfout 0 dc 0 ac 0 portnum 2 z0 50
x1 vdd 0 rfin rfout en iref lna_top
.control
op
* 3, 5.5 and 8 GHz: indices 0, 1, 2
sp lin 3 3e9 8e9 0
let s21 = db(s_2_1)
let a = s21[0]
let b = s21[1]
let c = s21[2]
echo "sim_s21_3_db = \$&a"
echo "sim_s21_5p5_db = \$&b"
echo "sim_s21_8_db = \$&c"
.endc
.end
EOF
ngspice -b s21.sp > s21.log 2>&1 || fail "ngspice failed on the transistors' S21; see $SIGNOFF_DIR/s21.log"
if grep -Eq '^\s*(Error|ERROR|error:)|simulation\(s\) aborted|Timestep too small' s21.log; then
  fail "ngspice reported an error on the transistors' S21; see $SIGNOFF_DIR/s21.log"
fi

# ---- 2. the model -----------------------------------------------------------
ln -sf "$params" params.svh
iverilog -g2012 -s model_tb -I . -o model.vvp "$root/model/liawake_lna.sv" "$root/benches/model_tb.sv" \
  > model.log 2>&1 || fail "iverilog could not compile the model with $params; see $SIGNOFF_DIR/model.log"
vvp -n model.vvp >> model.log 2>&1 || fail "the model's run failed with $params; see $SIGNOFF_DIR/model.log"

# ---- the figures ------------------------------------------------------------
figure() {  # figure FILE NAME: the number printed as "NAME = number", or fail
  local v
  v=$(awk -v n="$2" '$1 == n && $2 == "=" {print $3}' "$1" | tail -n 1)
  [[ "$v" =~ ^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "no figure $2 in $1"
  echo "$v"
}
for f in 3 5p5 8; do
  sim=$(figure s21.log "sim_s21_${f}_db")
  mod=$(figure model.log "model_s21_${f}_db")
  err=$(awk -v a="$mod" -v b="$sim" 'BEGIN {d = a - b; printf "%.6g", (d < 0 ? -d : d)}')
  echo "sim_s21_${f}_db = $sim"
  echo "model_s21_${f}_db = $mod"
  if [ "$f" = 5p5 ]; then echo "s21_err_db = $err"; else echo "s21_err_${f}_db = $err"; fi
done
for n in model_wake_ns model_av1_3_db model_av1_5p5_db model_av1_8_db model_rezin_5p5_ohm \
         model_rezin_8_ohm model_port_s21_5p5_db model_port_wake_ns model_port_sleep_ns; do
  echo "$n = $(figure model.log "$n")"
done
