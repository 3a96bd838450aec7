PYTHON ?= python3
CONFIG := signoff/adpll.toml
CORNER ?= tt

.PHONY: all deps loop test pytest signoff lock tables synth-check dco tdc settle model \
        logic-sta tdc-t200 vernier loop-t200 presets-check counter-check outbuf-check clean

all: loop

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# main job: the closed loop at the typical corner
loop: deps
	signoff sim $(CONFIG) loop --corner $(CORNER)

# pytest runs beside the sign-off, each target's output printed whole when it ends
test: deps
	$(MAKE) --no-print-directory --output-sync=target -j2 pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

lock:
	rsync -rl --exclude pending ../shared/lock/ .

# single benches while designing
dco tdc settle model:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# sizing tables
tables:
	$(PYTHON) benches/tables.py

# logic
synth-check:
	mkdir -p build
	yosys -q -p "read_slang --top adpll_core rtl/*.sv; synth -flatten -top adpll_core; tee -o build/synth-check.txt stat; tee -q -o build/synth-path.txt ltp -noff"
	tail -n 40 build/synth-check.txt
	grep "Longest topological path" build/synth-path.txt
	sed -n '/Longest topological path/{n;p}' build/synth-path.txt
	tail -n 2 build/synth-path.txt

# Pre-layout setup slack of the logic at the slow corner, not a gate. Yosys maps to the kit's cells,
# OpenROAD buffers and sizes the netlist for fanout, slew and setup as the placed flow would, with
# wire resistance and capacitance set negligible because nothing is placed, and OpenSTA reports the
# result. The TDC codes and COUNT arrive at REF falling and the codes leave at REF rising.
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY_SLOW := $(STDCELL)/lib/sg13g2_stdcell_slow_1p08V_125C.lib

define LOGIC_STA_SDC
create_clock -name ref -period 7.692 [get_ports ref_clk]
set_timing_derate -late 1.05
set_timing_derate -early 0.95
set_input_transition 0.1 [all_inputs]
set_input_delay 0 -clock ref -clock_fall [get_ports {tc[*] tr[*] tf[*] tn[*] count[*]}]
set_input_delay 0 -clock ref [get_ports {rst_n psel penable pwrite paddr[*] pwdata[*] track hold calibrate}]
set_output_delay 0 -clock ref [all_outputs]
set_load 0.02 [all_outputs]
endef

define LOGIC_STA_REPAIR
read_lef $(STDCELL)/lef/sg13g2_tech.lef
read_lef $(STDCELL)/lef/sg13g2_stdcell.lef
read_liberty $(LIBERTY_SLOW)
read_verilog build/logic-sta/mapped.v
link_design adpll_core
read_sdc build/logic-sta/constraints.sdc
set_wire_rc -signal -resistance 0.0001 -capacitance 0.0001
set_wire_rc -clock -resistance 0.0001 -capacitance 0.0001
repair_design
repair_timing -setup
write_verilog build/logic-sta/repaired.v
endef

define LOGIC_STA_TCL
read_liberty $(LIBERTY_SLOW)
read_verilog build/logic-sta/repaired.v
link_design adpll_core
read_sdc build/logic-sta/constraints.sdc

proc flops_of {pattern} {
    set flops {}
    foreach net [get_nets $$pattern] {
        foreach pin [get_pins -quiet -of_objects $$net -filter "direction == output"] {
            set cell [get_cells -of_objects $$pin]
            if {[llength [get_pins -quiet [get_full_name $$cell]/CLK]] == 1} {
                lappend flops $$cell
            }
        }
    }
    if {[llength $$flops] == 0} {
        error "no flops drive $$pattern"
    }
    return $$flops
}
proc slack_line {name paths} {
    if {[llength $$paths] == 0} {
        error "no path for $$name"
    }
    set path [lindex $$paths 0]
    foreach other $$paths {
        if {[get_property $$other slack] < [get_property $$path slack]} {
            set path $$other
        }
    }
    puts [format "%-8s slack %8.3f ns from %s to %s" $$name [get_property $$path slack] \
        [get_full_name [get_property $$path startpoint]] [get_full_name [get_property $$path endpoint]]]
}

set codes {}
foreach flop [flops_of {filter.fine[*] filter.coarse[*] filter.fine_code[*] filter.integrator[*]}] {
    lappend codes [get_pins [get_full_name $$flop]/D]
}
set sampled [flops_of {tc_held[*] tr_held[*] tf_held[*] count_held[*]}]
report_checks -path_delay max -from $$sampled -format full -digits 3
report_checks -path_delay max -to $$codes -format full -digits 3
report_checks -path_delay max -format full -digits 3
slack_line decode [find_timing_paths -path_delay max -from $$sampled]
slack_line loop [find_timing_paths -path_delay max -to $$codes]
slack_line design [find_timing_paths -path_delay max]
endef
export LOGIC_STA_SDC LOGIC_STA_REPAIR LOGIC_STA_TCL

logic-sta:
	mkdir -p build/logic-sta
	printf '%s\n' "$$LOGIC_STA_SDC" > build/logic-sta/constraints.sdc
	printf '%s\n' "$$LOGIC_STA_REPAIR" > build/logic-sta/repair.tcl
	printf '%s\n' "$$LOGIC_STA_TCL" > build/logic-sta/report.tcl
	yosys -q -l build/logic-sta/yosys.log -p "read_slang --top adpll_core rtl/*.sv; \
	    synth -flatten -top adpll_core; dfflibmap -liberty $(LIBERTY_SLOW); \
	    abc -liberty $(LIBERTY_SLOW) -D 7692; opt_clean; \
	    hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	    write_verilog -noattr -noexpr build/logic-sta/mapped.v"
	openroad -no_init -no_splash -exit build/logic-sta/repair.tcl > build/logic-sta/repair.log 2>&1
	sta -no_init -no_splash -exit build/logic-sta/report.tcl > build/logic-sta/report.txt
	grep -E "^(decode|loop|design) " build/logic-sta/report.txt

# recorded runs outside CI
tdc-t200:
	KV_CORNER=$(CORNER) $(PYTHON) benches/tdc.py --step 200

# the loop deck at 200 points a DCO cycle, against the bench's 100
loop-t200:
	KV_CORNER=$(CORNER) $(PYTHON) benches/loop.py --points 200

# fine gain of the closed-loop presets against the dco bench's own, at the loop deck's step
presets-check:
	KV_CORNER=$(CORNER) $(PYTHON) benches/closedloop.py --points 100

# the Vernier pair alone
vernier:
	KV_CORNER=$(CORNER) $(PYTHON) benches/vernier.py

counter-check:
	KV_CORNER=$(CORNER) $(PYTHON) benches/counter.py

outbuf-check:
	$(PYTHON) benches/outbuf_check.py

clean:
	rm -rf build
