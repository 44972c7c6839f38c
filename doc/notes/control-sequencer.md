# Sequencer

The sequencer holds every register cleared while PD is high or bias_ok is low. When the clear lifts, a two-stage synchroniser on the timer clock releases a 5-bit counter, and 32 clock edges later `ready` rises. `ready` drives BGOOD, opens the eight output AND gates and drops `osc_en`, which parks the timer. The clear acts on `ready` directly, so OUT and BGOOD fall together as soon as PD rises or bias_ok falls.

| Register | Bits | Cleared by | Purpose |
|---|---|---|---|
| sync | 2 | clear | release of the count on clk |
| count | 5 | clear | wake-up count, runs while sync[1] is high and ready is low |
| ready | 1 | clear | set on the clock edge where count is 31 |

Counting from the lifting of the clear, ready rises on the 28th clock edge (2 for the synchroniser, 26 counted). The count was 32 until the timer was matched over mismatch (timer matching note).

## Build and checks

Run from the project root:

    iverilog -g2012 -o build/rtl/sequencer_tb.vvp rtl/soalume_sequencer.sv rtl/soalume_sequencer_tb.sv
    vvp -n build/rtl/sequencer_tb.vvp
    iverilog -g2012 -o build/rtl/sequencer_reset_tb.vvp rtl/soalume_sequencer.sv rtl/soalume_sequencer_reset_tb.sv
    vvp -n build/rtl/sequencer_reset_tb.vvp
    TMPDIR=/tmp yosys -q -c rtl/synth.tcl
    python3 -m soalume.netlist build/rtl/soalume_sequencer.v -o build/spice/soalume_sequencer.sp
    python3 -m pytest -q tests/test_netlist.py

The self-checking bench compares every output against a reference model half a cycle after each falling clock edge and after every control change. It covers plain wake-up, cmp patterns, PD and bias_ok drops mid-count and after ready, a short bias_ok glitch, releases near a clock edge and 200 cycles of random control drops. It prints `failures = 0`. Changing the terminal count to 30 gives 7 failures, and dropping the clear from `osc_en` gives 338. The reset bench starts from unknown registers and prints `unknown_outputs = 0`. Removing the clear of `ready` gave 11 with the first reset bench and gives 12 with the present one (reset test note).

The synthesis script reads the Liberty file as a library first, so that Yosys knows the cell pins, and keeps abc away from the lpflow cells. It maps the design to 31 cells (8 dfrtp_1, 9 and2_0 and 14 small gates, 343 um² of cell area). The netlister reads each cell's pin order from the kit's SPICE at run time.

## Transistor bench

`benches/sequencer.sp` runs the generated netlist with an 80 ns clock from 1 us, PD falling at 0.5 us, bias_ok rising at 0.7 us and cmp = 0xA5. At tt, ss_cold and ff_hot ready rises on edge 28, OUT reads 165 (0xA5) after ready and stays low before it, and `osc_en` falls with ready. When PD rises, OUT0 follows BGOOD down within 0.2 ns, and BGOOD and `osc_en` stay low in power-down and after bias_ok falls.
