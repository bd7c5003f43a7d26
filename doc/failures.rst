Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are from the
schematic unless an entry says otherwise.

OTA and MDAC core
-----------------

pfet loads without headroom
   The pfet loads and cascodes on pfet_01v8 left no headroom, because that
   device's threshold is near 1.0 V at the lengths used. They are
   pfet_01v8_lvt now, with a threshold near 0.45 V.

Bias replicas off by 20%
   Replicas drawn as one narrow device carried 20% less current a finger than
   the OTA's multi-finger devices, because the models bin on total width, and
   the output common mode sat at 0.79 V. Every OTA device is now four identical
   unit instances and every replica is exactly one unit.

Saturated triode tail
   A triode CMFB tail on nfet_01v8 ran saturated at a gate voltage of 0.85 V
   and the output common mode rose to 0.95 V. The tail devices are
   nfet_01v8_lvt with Vds near 0.1 V.

nfet cascode in triode
   A weak diode (W 1 um, L 4 um) set the nfet cascode bias near 1.44 V, which
   put the cascode in triode and the gain at 52 dB. The diode is now L 1 um,
   which gives 57 to 61 dB.

Phase margin spread by the next stage's switch
   With a 2 um top-plate switch and small input gates in the next stage, the
   series resistance of that load put a zero near the crossover, and the phase
   margin spread from 48 to 78 degrees over the corners. The top-plate switch
   is 16 um and the input gates 6 um (n) and 12 um (p), which gives 66 to 71
   degrees.

Settling stretched by a floating start
   In the first settle bench the second stage began sampling from summing
   nodes that the operating point had left floating, dumped charge onto vcmi
   and stretched settling to 32 ns at ss_hot. The bench now lets both stages
   sample from t = 0 and runs one half-cycle of stage 2 before the measured
   amplify phase, as in steady operation.

Common mode growing down the pipeline
   In the first whole-converter run the output common mode of stages 1 to 6
   was 0.90, 0.96, 1.07, 1.25, 1.6 and 1.8 V at tt, so stage 6 sat at the rail.
   The triode CMFB's current depends on its Vds, which is the tail node and
   follows the summing-node common mode. In amplification the summing nodes
   take most of a stage input's common-mode error, and holding the tail
   current then moves the output common mode by about four times the
   summing-node shift, which gives a common-mode gain of about 2 a stage.
   A tail cascode that shared the nfet cascode's bias line left no headroom.
   FIX_CM

Comparator, ladder and clock driver
-----------------------------------

Hysteresis from the SR latch's load
   A rising ramp tripped 12.5 mV late with no mismatch, because the NAND latch
   loaded the two StrongARM outputs differently depending on its stored state.
   An inverter now buffers each StrongARM output before the latch.

Offset sigma of 11 mV
   With 4/0.3 input devices and 2/0.15 latch devices the offset sigma was
   11 mV on eight seeds. Inputs of 8/0.5 and latch devices at L 0.3 gave
   6.5 mV on the same seeds.

Double decision near the threshold
   Near the threshold q pulsed high for about 0.2 ns and fell back, because
   both StrongARM outputs dipped to about 0.75 V before regenerating while the
   buffer inverters switched near 0.8 V. The buffers now switch near 0.57 V
   (lvt nfet 2/0.15, pfet 0.42/0.5), and the bench fails on a second output
   change within one cycle.

Slow decision at ss_cold
   With those buffers the decision at 0.5 mV overdrive took 2.5 ns at ss_cold.
   Latch devices at L 0.2 bring it to 1.3 ns.

Slow clock edges
   Final inverters of 12/30 um gave 0.81 ns edges on 1.5 pF at ss_cold. Finals
   of 18/60 um give 0.45 ns, and the first complement stage was resized to
   bring true and complement within 55 ps of each other.

Flash thresholds pulled inward
   With the three flash comparators on one 50-ohm-fed input, kickback of the
   other two moved the outer thresholds more than 10 mV inward at tt, ss_cold
   and ff_hot, so +260 mV read below the +250 mV threshold. This is not fixed.
   Referred to the converter's input the error is divided by the gain of the
   six stages (about 180), so it is far below an LSB.

Stage logic
-----------

Standard-cell stage logic too heavy
   The first stage logic, from sky130_fd_sc_hd cells, had 238 transistors a
   stage, more than half of the converter's devices, and it doubled the
   transient's time. The stage logic is now 94 kit transistors, drawn at
   transistor level, and a 4-cycle run of one stage fell from 62 s to 34 s.

Calibration engine
------------------

Equals sign in d_cosim arguments
   ngspice stopped on ``+coefficients=PATH`` inside sim_args, because it reads
   the equals sign as a parameter. The wrapper reads ``+coefficients:PATH``.

Two clock edges for one
   With adc_bridge thresholds at 0.6 and 1.2 V the engine saw two rising
   edges for every clk edge, because the bridge passes an unknown state
   between them. Every engine input bridge has a single threshold at vdd/2.

Code off by one with rounding
   With the code rounded to nearest, 0.5 LSB above mid-scale gave 129 and
   0.5 LSB inside the bottom end gave 1. The correction truncates, which gives
   128, 0 and 255 for those inputs.

Estimator near a flash threshold
   The estimator test with readings 1.25 mV inside a flash threshold missed
   its bound of 0.05 step on every DAC step (D6 off by 0.27 step), because the
   0.64-step triangle never moves the other reading of a pair across a
   threshold, and stage 6's error carries into every stage in front. This is
   not fixed. The test stays as an expected failure.

Benches
-------

Dead OTAs at the operating point
   The operating point of the whole converter left the amplifying stages'
   summing nodes floating and their outputs at the rail, and the common mode
   took 400 ns to recover. The converter fixture holds the summing nodes near
   vcmi with .ic while the operating point is solved.

Netlist expansion of over two minutes
   ngspice spent 133 s expanding the kit's subcircuits for the whole converter
   before the transient began. The adc bench now sets ng_nomodcheck and the
   kit's ngspice behaviour, as signoff does for its own decks, which brings
   that to 6 s.
