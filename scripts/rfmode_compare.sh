#!/usr/bin/env bash
# The kit's RF card against the sign-off's model choice (R24), a study run outside CI, on the
# extracted netlist (40 one-finger M1) and the schematic netlist (one 40-finger M1).
set -euo pipefail

cd "$(dirname "$0")/.."
export PDK=ihp-sg13g2
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export OMP_NUM_THREADS=1
out=build/rfmode
fail() { echo "rfmode_compare: $*" >&2; exit 1; }

# the run's commit and changes
rm -rf "$out"
mkdir -p "$out/runs"
{
    echo "commit $(git rev-parse --short HEAD)"
    echo "changes against it:"
    git status --porcelain --untracked-files=no
} >"$out/run.txt"

# build the views
make netlist layout
signoff extract signoff/lna_core.toml

# study configuration, two benches added
cat >"$out/lna_core_rfmode.toml" <<'EOF'
# Study of design review R24, written by scripts/rfmode_compare.sh: not a sign-off configuration.
include = "signoff/lna_core.toml"

[[bench]]
name = "rf_signed"
cell = "lna_core"
command = "python3 scripts/rfmode_compare.py bench --variant signed"

[[bench]]
name = "rf_mode1"
cell = "lna_core"
command = "python3 scripts/rfmode_compare.py bench --variant rfmode1"
EOF
signoff validate "$out/lna_core_rfmode.toml"

# Copy each run folder out before the next run, which empties it. A run counts when it printed
# its bench's figures: signoff sim exits 1 on a missed row, as the schematic's S21 peak is.
sim() {
    local config=$1 bench=$2 corner=$3 flag=$4 log=$5 dir
    signoff sim "$config" "$bench" --corner "$corner" --samples 0 $flag >"$log" 2>&1 || true
    grep -q "^$bench $corner: [a-z]" "$log" ||
        fail "signoff sim $config $bench at $corner $flag printed no figures; see $log"
    dir=$(sed -n 's/.*; runs in \(.*\)$/\1/p' "$log")
    [ -d "$dir/$bench/$corner" ] || fail "no run folder named in $log"
    echo "$dir/$bench/$corner"
}

# benches on both netlists
for pair in extracted: schematic:--schematic; do
    netlist=${pair%%:*}
    flag=${pair#*:}
    for corner in typ ss; do
        for bench in rf_signed rf_mode1; do
            log=$out/$netlist.$corner.$bench.txt
            folder=$(sim "$out/lna_core_rfmode.toml" "$bench" "$corner" "$flag" "$log")
            mkdir -p "$out/runs/$netlist/$corner"
            cp -r "$folder" "$out/runs/$netlist/$corner/$bench"
            grep "^$bench $corner:" "$log"
        done
        for bench in sp noise; do
            sim signoff/lna_core.toml "$bench" "$corner" "$flag" "$out/$netlist.$corner.signoff_$bench.txt" >/dev/null
        done
    done
done

# tables and run record
python3 scripts/rfmode_compare.py table "$out"
cat "$out/run.txt"
