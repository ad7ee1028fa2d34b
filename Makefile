# wacsizer: build every view from source, test, sign off.
# make demo and make test set everything up on a fresh machine (after .ci/run's installs).

NAME      ?= lna_core
PDK_ROOT  ?= /opt/pdk
PYTHON    ?= $(or $(PYTHON_EXE),python3)
TCLSH     ?= tclsh
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SIZING    := designs/$(NAME)/sizing.json

# The environment of this machine sets PDK=sky130A; every tool here runs on IHP SG13G2.
export PDK := ihp-sg13g2
export PDK_ROOT
export OMP_NUM_THREADS := 1


.PHONY: all views schematic benches netlist layout guard-ring char lock test test-tcl test-py signoff table demo clean

all: views

# under make -j the netlist waits for the schematic that it reads
views: schematic benches .WAIT netlist layout

# The targets schematic, benches and char rewrite committed files. Each runs when asked for and
# never from timestamps, which a fresh clone leaves in any order (design review R26); the rules
# below read those files as they are.

# xschem schematic and symbol, drawn from sizing.json by lib/wacsizer/schematic.tcl, and the
# schematic's SVG view, drawn by xschem
schematic:
	$(TCLSH) scripts/make_view.tcl schematic $(SIZING) xschem
	bash scripts/xschem_svg.sh xschem/$(NAME).sch xschem/$(NAME).svg

# the values that the benches take from the sizing (LG, LS, LD, RG, IBIAS, the bias time
# constants and the tran bench's step window); the decks are sources
benches:
	$(TCLSH) scripts/make_view.tcl benches $(SIZING) benches/$(NAME)

# SPICE netlist of the schematic, written by xschem -n (built, not committed)
netlist: netlist/$(NAME).spice
netlist/$(NAME).spice: xschem/$(NAME).sch xschem/$(NAME).sym scripts/xschem_netlist.sh scripts/xschem_setup.sh
	bash scripts/xschem_netlist.sh xschem/$(NAME).sch netlist

# GDS from the KLayout Python layout with the kit's SG13_dev PCells (built, never committed)
layout: build/gds/$(NAME).gds
build/gds/$(NAME).gds: $(SIZING) layout/$(NAME).py
	mkdir -p build/gds
# a TMPDIR of its own: the kit's PCell library loads its modules through fixed names there (R28)
	tmp=$$(mktemp -d) && TMPDIR=$$tmp KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -rd sizing=$(SIZING) -rd out=$@ -r layout/$(NAME).py; \
	status=$$?; rm -rf "$$tmp"; exit $$status

# the layout check: a closed p-tap ring on Metal1 around the RF devices
guard-ring: build/gds/$(NAME).gds
	$(PYTHON) layout/guard_ring.py build/gds/$(NAME).gds $(SIZING)

# The committed characterisations of sg13_lv_nmos at VDS 0.45 V, 1 um and 2 um fingers, run side
# by side into build/char and copied into char/ and doc/char/; wac_lna reads them when its
# conditions match. Only this target writes char/.
CHAR_FREQS := 1e9 2e9 2.44e9 3e9 4e9 5e9 6e9
CHAR_WF2   := sg13_lv_nmos_l0.13_wf2_nf10_vds0.45_typ-ff-ss_f1-2-2.44-3-4-5-6.json
char:
	rm -rf build/char/wf1 build/char/wf2
	mkdir -p build/char
	$(TCLSH) scripts/wac_char.tcl -dev sg13_lv_nmos -wf 2.0 -l 0.13 -corners "typ ff ss" -f "$(CHAR_FREQS)" -out build/char/wf2 >build/char/wf2.txt 2>&1 & wf2=$$!; \
	$(TCLSH) scripts/wac_char.tcl -dev sg13_lv_nmos -wf 1.0 -l 0.13 -corners "typ ff ss" -f "$(CHAR_FREQS)" -out build/char/wf1; wf1=$$?; \
	wait $$wf2; status=$$?; cat build/char/wf2.txt; test $$wf1 -eq 0 -a $$status -eq 0
	cp build/char/wf1/sg13_lv_nmos.json build/char/wf2/$(CHAR_WF2) char/
	mkdir -p doc/char
	cp build/char/wf1/sg13_lv_nmos_typ.svg build/char/wf1/sg13_lv_nmos_ff.svg build/char/wf1/sg13_lv_nmos_ss.svg doc/char/

# the project's copies of the locked specification (CI never names the shared folder)
lock:
	rsync -rl --exclude pending ../shared/lock/ .

test: test-tcl test-py

test-tcl:
	$(TCLSH) tests/all.tcl

# the tran bench's test simulates the extracted core (signoff sim), so it needs the views
test-py: netlist layout
	$(PYTHON) -m pytest -q tests/py

signoff: views
	signoff run signoff/$(NAME).toml

# the specification table of the last sign-off run, copied into doc/ with the run it came from
table:
	python3 scripts/signoff_table.py $(NAME)

demo: views guard-ring signoff

clean:
	rm -rf build netlist
