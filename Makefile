# verdigris-dac build
PDK ?= ihp-sg13g2
export PDK
PYTHON ?= python3

CELLS := dac_array dac_refdriver dac_clockgen dac_buffer dac_bias dac_comparator dac_decap \
	dac_booster dac_plategate dac_plategate_ofs dac_latch
DRIVER_LEAVES := dac_booster dac_plategate dac_plategate_ofs dac_latch
DRIVER_FILES := xschem/dac_clockgen.sch xschem/dac_refdriver.sch \
	$(DRIVER_LEAVES:%=xschem/%.sch) $(DRIVER_LEAVES:%=xschem/%.sym)
NETLISTS := $(CELLS:%=build/xschem/%.spice)
STIMULI := $(patsubst %,build/stimuli/%.inc,convert sfdr psr settle)
# leaf cells placed by symbol are found through the kit's user library path
export XSCHEM_USER_LIBRARY_PATH := $(CURDIR)/xschem
XSCHEM := xschem -n -s -q -x --rcfile $(CURDIR)/xschem/xschemrc --tcl "set top_is_subckt 1; set undo_type memory"

.PHONY: all netlists stimuli layout sine test meas-test signoff signoff-macro signoff-array crossed clean

all: netlists stimuli

netlists: $(NETLISTS) build/xschem/drawn/dac_array.spice

stimuli: $(STIMULI)

build/stimuli/%.inc: tools/stimuli.py
	$(PYTHON) tools/stimuli.py $* --folder build/stimuli

xschem/dac_array.sch: tools/dac_array.py tools/schematic.py
	$(PYTHON) tools/dac_array.py $@

# the array as drawn, for LVS: dummy units in, estimated wire loads out
xschem/drawn/dac_array.sch: tools/dac_array.py tools/schematic.py
	$(PYTHON) tools/dac_array.py --drawn $@

build/xschem/drawn/dac_array.spice: xschem/drawn/dac_array.sch xschem/dac_plate_switch.sch xschem/dac_trim_switch.sch xschem/xschemrc
	mkdir -p build/xschem/drawn $(HOME)/.xschem
	cd build/xschem/drawn && $(XSCHEM) -o $(CURDIR)/build/xschem/drawn $(CURDIR)/$<

xschem/dac_buffer.sch: tools/dac_buffer.py tools/schematic.py
	$(PYTHON) tools/dac_buffer.py $@

xschem/dac_bias.sch: tools/dac_bias.py tools/schematic.py
	$(PYTHON) tools/dac_bias.py $@

build/xschem/dac_array.spice: xschem/dac_plate_switch.sch xschem/dac_trim_switch.sch

$(DRIVER_FILES) &: tools/drivers.py tools/schematic.py
	$(PYTHON) tools/drivers.py

# dac_refdriver places the leaf cells by symbol; the kit's xschemrc adds XSCHEM_USER_LIBRARY_PATH to the symbol path
build/xschem/dac_refdriver.spice: $(DRIVER_LEAVES:%=xschem/%.sch) $(DRIVER_LEAVES:%=xschem/%.sym)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc | build/xschem
	cd build/xschem && $(XSCHEM) -o $(CURDIR)/build/xschem $(CURDIR)/$<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

build/xschem:
	mkdir -p $@ $(HOME)/.xschem

# dac_array drawn by Magic in batch; the folder is emptied first because Magic would load an old dac_array.mag
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/dac_array.gds

build/layout/dac_array.gds: layout/dac_array.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && printf 'if {[catch {source $(CURDIR)/layout/dac_array.tcl} problem]} { puts "Error: $$problem"; exit 1 }\nquit -noprompt\n' > run.tcl
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) run.tcl < /dev/null > magic.log 2>&1 || { tail -5 magic.log; exit 1; }
	@test -s $@ || { echo "Magic wrote no $@; see build/layout/magic.log"; exit 1; }

signoff-macro: all layout
	signoff run signoff/verdigris.toml

# the drawn array's configuration holds a whole-macro sine (power_drawn), so the two runs go side by side;
# -O prints each run's report whole, and -j 2 keeps the array's run to two simulations at a time
signoff-array: all layout
	signoff run signoff/dac_array.toml -j 2

sine: all
	signoff sim signoff/verdigris.toml sfdr --corner tt

meas-test:
	$(PYTHON) -m pytest -q tests

signoff: all layout
	$(MAKE) --no-print-directory -j 2 -O signoff-macro signoff-array

test: all meas-test signoff

# block benches at the crossed corners, outside CI
crossed: all
	$(PYTHON) tools/crossed.py

clean:
	rm -rf build
