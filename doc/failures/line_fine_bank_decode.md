# Fine banks behind the falling edge of a 5 GHz hand-off down

Once the row swap put a hand-off down on the new tap in time, the falling clk_out edge after it
left the tap mux through the lower tap, one coarse step earlier than before. At 5 GHz ss it
entered the fine stage 84 ps after the window opened instead of 100 ps, and the fine loads of the
new code were not there yet.

## Run

Hand deck at 5 GHz ss, band 0 tap 5 fine 8 to tap 4 fine 28 (schematic, 1 ps cap), with the
early bank on clkf as before (four stages after tout, latches of the binary bits, a decode after
them) and the late bank latching those bits with a second decode. Times from the tout rise that
opens the window:

| event | time |
|---|---|
| clkf rises | +42.4 ps |
| early latch output fqb4 falls | +68.4 ps |
| early thermometer line th2 rises | +106.0 ps |
| falling edge reaches n1 | +91.6 ps |
| late bank output lq2 rises | +96.5 ps |
| late thermometer line uh1 rises | +131.0 ps |
| falling edge reaches n5 | +112.1 ps |

The falling edge came 12.1 ps before both codes' falling delays (the new tap with the old fine
code), and the sampling edge after it 0.58 ps early. Both fine decodes, of 1-fin gates behind a
latch, took 38 to 35 ps.

## Fix

- fine_decode moved ahead of the latches, so both banks latch thermometer lines and no gate
  follows a latch. Each bank drives its lines from the inverter next to the storage node, so the
  latches store complements.
- clkf is an OAI two stages after tout, as clkr is, with its complement clkfb.
- Both banks are sel_latch, with their keepers off while open. The early bank's code_latch took
  23.5 ps from clkf to its storage node, most of it against its own keeper, and its internal
  clock inverters loaded clkf.

The same deck then gave th2 at +58.9 ps against the falling edge at n1 at +93.4 ps, and uh2 at
+85.4 ps against n5 at +118.8 ps. An intermediate step (decode ahead, code_latch early bank) gave
+81.8 and +102.4 ps, and left the falling edge of the hand-off down 5.0 ps early.
