# Sourced by xschem_netlist.sh and xschem_svg.sh after they define fail(): checks the schematic
# SCH and the tools, sets the IHP kit, rcfile and sch_abs, and makes xhome, a fresh HOME.

[ -f "$sch" ] || fail "no such schematic: $sch"
case "$sch" in *.sch) ;; *) fail "not an xschem schematic (.sch): $sch" ;; esac
command -v xschem >/dev/null || fail "xschem is not on PATH"
command -v tclsh >/dev/null || fail "tclsh is not on PATH"

# The machine's environment sets PDK=sky130A; the schematic needs the IHP kit.
export PDK=ihp-sg13g2
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
rcfile=$PDK_ROOT/$PDK/libs.tech/xschem/xschemrc
[ -f "$rcfile" ] || fail "the kit's xschemrc is missing: $rcfile"
sch_abs=$(cd "$(dirname "$sch")" && pwd)/$(basename "$sch")

# A fresh HOME holding an empty .xschem folder: without one xschem exits 1 and writes nothing,
# and a fresh HOME keeps a user's own xschemrc out of the output.
xhome=$(mktemp -d)
trap 'rm -rf "$xhome"' EXIT
mkdir -p "$xhome/.xschem"
