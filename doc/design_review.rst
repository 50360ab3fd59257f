Design review
=============

The plan was reviewed before design by reviewers who had no part in it and saw only the
requirements and the plan. A second reading of the plan added four cases (R13 to R16),
and design work found one more (R17). A review of the revised plan, which moved the ladder
into the triode region, added R18 to R25, a review of the converter around the
drawn ladder added R26 to R30, DC runs of the DAC chain over the mismatch run added R31, and .noise runs of the chain added R32.
Each row gives the failing case, its severity, the fix, and the run that covers it. A
cover marked pending is listed in ``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A MOSFET ladder in voltage mode maps its sum through the square law, so the output
       bows by several per cent, and an NMOS ladder gated at 1.62 V cannot pass 1.2 V.
     - blocks the requirement
     - The ladder is a current divider (Bult and Geelen) with complementary outputs onto
       capacitive summing nodes.
     - ``adc_fast``, ``ladder_dnl``
   * - R2
     - A PMOS ladder cannot be biased at ss, -40 C (pinch-off near 1.24 V with the gate
       at 0 V), and at ff, 85 C its pinch-off falls below the buses.
     - blocks the requirement
     - NMOS ladder with every gate on vdd in the triode region, buses near 0.6 V, loads
       from vdd.
     - ``adc_fast`` and ``dac_settle`` at the slow corner; the DC headroom runs at the
       crossings are pending
   * - R3
     - Switched ladder units kick the common gate vg by 0.1 to 0.4 V on a full-scale
       step and cost about 370 uA of gate charge at 500 kS/s.
     - likely to miss a row
     - The static gates sit on vdd itself, so no bias node is kicked; the switch units are
       ladder units driven between vss and vdd.
     - ``dac_settle``; ``supply``
   * - R4
     - A bus cascode starves at codes 0 and 1023, slews for about 30 ns and loses its
       phase margin at 78 nA.
     - likely to miss a row
     - A standing current of about 4 uA on each bus.
     - ``loops`` at codes 0, 1, 512, 1022 and 1023; ``dac_settle`` in both directions
   * - R5
     - The MSB trial and the opening of the summing-node resets shared one clock edge;
       each 17 ps of lead is 1 LSB of offset.
     - likely to miss a row
     - Hold at the falling edge of the last cycle in the order reset, input switch,
       C_S+ to vss; MSB trial half a cycle later.
     - ``adc_fast`` at every corner, which prints the margin between the reset gate
       crossing and the first DAC step
   * - R6
     - The noise budget left out the DAC, the reference and most of kT/C, so a model fed
       only comparator noise would report 57 dB where 55.5 dB is due.
     - likely to miss a row, silently
     - Every term budgeted at 85 C, the vref divider filtered, every term in the model.
     - ``comparator_noise``; ``model`` takes all five terms at the run's corner (360, 322
       and 392 uV in all at tt, slow and fast, 392 uV being 3 % over the budget) and meets
       ``model_sndr`` with 57.5 dB at worst
   * - R7
     - A trim range sized on the bit's own weight error misses the carry correction, which
       also holds the scale error of every lower bit.
     - likely to miss a row
     - Ranges from the spread of the carry correction (``filadder.mismatch``), doubled
       after the first ten-sample run clipped bits 9 and 8: ±4, ±2, ±1 and ±0.5 LSB
       for bits 9 to 6 in steps of 1/16 LSB.
     - ``ladder_dnl``; ``tests/test_trim.py`` (a correction beyond a narrow range)
   * - R8
     - Full scale depends on the reference loop's offset at 0.2 V (1 mV is 0.5 % of
       gain) and on the divider's matching.
     - margin
     - Large refbuf input pair, matched unit resistors in the divider, gain error over the
       ten-sample draw.
     - ``ladder_dnl`` prints ``lsb_na`` for each sample; the recorded gain target is
       pending
   * - R9
     - Switching C_S+ to vss at the hold pulled dacp and, through the loads, the
       reference node s.
     - margin
     - Loads from vdd behind the cascodes; the hold comes half a cycle before the MSB
       trial.
     - ``dac_settle`` (``hold_step_mv``)
   * - R10
     - Reset held the sampler in track, so the first conversion used an uncharged
       bootstrap capacitor.
     - likely to miss a row
     - The sampler holds during reset with the boost capacitor charging, one full track
       precedes the first conversion, and the frame that reset ends gives no done.
     - ``tests/rtl/sar_logic_tb.sv``; ``adc_fast`` from power-up; the ``logic`` bench
       (resets in mid-frame, done only for inputs held after reset) and its reset test
   * - R11
     - A speed change in mid-frame finished a frame with the wrong bias and flagged its
       code valid.
     - margin
     - Two-flop synchroniser; a change abandons the frame, applies the bias at once and
       withholds done for one whole frame.
     - ``tests/rtl/sar_logic_tb.sv`` (a change each way); the ``logic`` bench (random
       changes each way in mid-frame) and its planted fault
   * - R12
     - Capacitance-only extraction hides the ladder's wiring resistance (31 Ohm on the
       MSB leg is about 2 LSB).
     - likely to miss a row on the drawn ladder
     - Wiring of at most 1e-4 of the unit's resistance on every leg and series path,
       computed by the layout script from its own geometry.
     - ``make layout`` fails over budget; the worst main leg is 0.218 Ohm against
       0.25 Ohm. The trim paths are held to 1e-4 of the trim unit (4 Ohm), which is
       listed as pending
   * - R13
     - With xp = xn the summing nodes move 0.29 V in common mode over the input range; a
       complementary preamplifier handing over between its pairs inside that range turns
       their independent offsets into about 5 LSB of input-dependent offset.
     - likely to miss a row, silently
     - vcm is 0.82 x vdd, so the NMOS pair carries every decision from vcm - 0.29 V to
       vcm at every corner.
     - ``comparator_offset`` (0.025 LSB change over the range, ten samples); ``model``
       takes the offset of each draw at four common modes and interpolates it
   * - R14
     - The eight inputs at 128k + 64.3 LSB lie 63 LSB or more from the trial levels of
       bits 9 to 7, so slow settling of the DAC or the preamplifier never shows.
     - margin
     - Three of the eight inputs sit 3.3 LSB from a trial level on the side where slow
       settling errs: 508.7, 259.3 and 764.7.
     - ``adc_fast``; ``model`` takes the preamplifier's time constant from an AC run. Its
       DAC time constant is computed (4 ns) and leaves out the bus loops' tail, so
       ``model_agree`` (7 LSB at tt) misses and stays pending
   * - R15
     - A model with nominal weights passes SNDR and INL while a trimmed, mismatched ladder
       with a 0.9 LSB bow would give about 55.7 dB.
     - likely to miss a row, silently
     - The model must run with the trimmed weights of every ``ladder_dnl`` sample at the
       same corner and report the worst SNDR and INL, with about 0.25 LSB rms left for
       nonlinearity.
     - ``model``: the trimmed levels of each of the ten draws at the run's corner, worst
       SNDR 57.5 dB and worst INL 0.65 LSB at slow (the stretch row ``model_inl``
       misses there)
   * - R16
     - The trimmed error drifts from typical to the corners: the forced current sets the
       overdrive, which falls by nearly 20 % at the slow corner, so threshold mismatch
       weighs about 20 % more while the trim is held.
     - likely to miss a row
     - The units were sized before layout for about 0.47 LSB rms at the bit 9 carry
       (1.05 % per unit of 2 LSB in a binary array of 512 units), and the trim ranges
       recomputed from that. The main bits are parallel units, whose ratios do not
       depend on the overdrive, so only mismatch drifts.
     - ``ladder_dnl`` at the slow and fast corners with the typical trim held
   * - R17
     - An M-2M current divider of identical units misdivides by 4 to 12 % in the kit's
       BSIM4 models, whose channel current does not split into a function of source minus
       the same function of drain; the bit 9 carry came out 15 to 29 LSB off and moved by
       several LSB across the corners.
     - blocks the requirement
     - Closed by R18 and R19: the main DAC is again the M-2M ladder, now in the triode
       region.
     - ``make division``; ``ladder_dnl``
   * - R18
     - Saturated legs misdivide in the kit's models, 2 to 12 % off their binary shares and
       moving by several per cent between the corners.
     - blocks the requirement
     - Every unit in the triode region with its gate on vdd, each leg a static unit under a
       pair of switch units, nfet_01v8_lvt of W/L 8/4.
     - ``make division``: the triode legs lie within 0.47 % of binary (bit 9) and move by
       about 0.05 % over tt, slow and fast; ``ladder_dnl``
   * - R19
     - A triode ladder turns any difference between busp and busn into code-dependent
       error; 0.2 mV gives 0.34 LSB of DNL, and no bit trim removes it.
     - blocks the requirement
     - A balance amplifier senses busp - busn and corrects one cascode, with a static
       balance trim found at typical.
     - ``loops`` prints ``bus_imbalance_uv`` at codes 0, 1, 512, 1022 and 1023 in both
       modes with the trim found at tt held; ``ladder_dnl`` sweeps the ladder alone, because
       a DC sweep through the regulators is too slow for sign-off (pending)
   * - R20
     - The trim pool lowers the full scale by its share of I_ref.
     - blocks the requirement
     - R_L = 3 R_ref/(1 - p) with p = 1/64.92, the pool branch made mostly of main units.
     - ``adc_fast`` at typical (input 960.3 LSB); ``make gain``
   * - R21
     - PMOS sense pairs sensing 0.6 V have no tail headroom at the slow corner.
     - blocks the requirement
     - pfet_01v8_lvt pairs, nfet_01v8_lvt cascodes, at least 0.15 V across every tail.
     - ``loops`` prints every tail and output-stage V_DS
   * - R22
     - The idle bus is slow at a few microamperes of standing current, and large trim
       switches add to its capacitance.
     - likely to miss a row
     - Trim sub-ladders of W/L 1/8 units, standing current sized from the bus
       capacitance at the fast corner and cut in slow mode.
     - ``dac_settle`` (steps between codes 0 and 1023, ``down_ns`` at every corner);
       ``adc_fast`` at the fast corner
   * - R23
     - With vcm at mid supply every decision common mode falls where neither input pair
       has gain at ss, -40 C, 1.62 V.
     - blocks the requirement
     - vcm is 0.82 x vdd so the NMOS pair decides over the whole range; the change of
       offset over that range is simulated over mismatch samples.
     - ``comparator_offset`` over ten samples at every corner
   * - R24
     - A bit 9 trim of +-4 LSB covers only 2.4 sigma of its carry correction, which also
       holds the trims of bits 8 to 6 and a systematic 1.4 LSB.
     - likely to miss a row
     - +-8 and +-4 LSB on bits 9 and 8, +-1 and +-0.5 LSB on bits 7 and 6, in steps of
       1/16 LSB; ``ladder_dnl`` warns when a trim sits at an end of its range.
     - ``ladder_dnl``; ``tests/test_trim.py`` (a 6.2 LSB correction in either direction)
   * - R25
     - The first conversion after power-up was out of scale at the slow corner, with the
       reference and vcm filters still settling after a 15 us reset.
     - likely to miss a row
     - The filters of vref/6, vcm and vbus are precharged while reset is held, and the
       wake-up time is stated in the datasheet.
     - ``mode_change`` converts a full-scale input first after reset at every corner
   * - R26
     - The converter benches were not converged. At ngspice's default tolerance with its
       bypass option, adc_fast read 71 for the first input at tt where the converged run
       reads 67.
     - blocks the requirement
     - reltol = 1e-4 for every bench, set once in the ``[spice]`` options of both sign-off
       configurations, and no bypass in any deck. One run of each converter bench and of
       ``dac_balance`` at reltol = 1e-5 with half the maximum step is recorded.
     - the recorded convergence runs (doc/design_notes/converter.md,
       doc/design_notes/dac_balance.md); those not made yet are pending
   * - R27
     - The buses are out of balance at the strobes while converting (+2 to +3 mV in the
       first frame after reset, -0.5 to -1.6 mV later). The balance loop reaches its
       static figure only by settling at each code, which it cannot do within a
       conversion.
     - blocks the requirement
     - The balance integrator acts only while ``balance_en`` is high, that is in reset
       and in the last track cycle with the DAC at code 0. The bus regulators need at
       least 72 dB of DC gain.
     - ``dac_balance`` (row ``bus_balance``, pending); ``loops`` prints
       ``bus_gain_min_db`` (row ``bus_gain``, pending)
   * - R28
     - With the standing current cut fourfold in slow mode the busp cascode runs from a
       few to 83 uA, so its gate moves 110 to 130 mV between the end codes and the
       bus balance in slow mode needs more regulator gain than in fast mode.
     - likely to miss a row
     - At least 72 dB in both modes, or a standing current cut only twofold in slow
       mode.
     - ``dac_balance`` in slow mode (``bus_imbalance_slow_uv``); ``loops`` in both modes
       (pending with R27)
   * - R29
     - The hold with the top input pulls dacp below busn at code 0, so the busn cascode
       conducts backwards and busn dips before the MSB trial.
     - margin
     - The bus loops must recover from the dip within the first trial. The bottom-plate
       step can be slowed, or dacp kept higher, if they do not.
     - ``dac_settle`` with an input of 0.99 vref, which prints ``hold_dacp_min_v``,
       ``hold_bus_dip_mv`` and ``msb_imbalance_uv`` at the slow and fast corners
   * - R30
     - The MSB window leaves out the preamplifier's pole. A DAC that settles to 0.5 LSB
       in 75 ns leaves 0.44 LSB at the decision behind a 7.5 ns pole.
     - margin
     - ``dac_settle`` aims at 68 ns at xp - xn against its 100 ns row, and the model
       settles through both poles.
     - ``dac_settle`` at the slow corner (row ``dac_settle``, pending); the model's
       settling terms
   * - R31
     - Over ten mismatch samples the balance amplifier's offset spans -2.9 to +2.5 mV
       against a ±1.06 mV trim, so the chain's ladder DNL misses 0.5 LSB.
     - blocks the requirement
     - Not mended yet.
     - ``ladder_dnl_chain`` (pending)
   * - R32
     - The bus amplifiers' noise reaches the decisions at 3.4 to 3.8 mV rms, outside the
       noise budget.
     - blocks the requirement
     - Not mended; three attempts reached 50.1 dB; noiseless bus amplifiers would still
       give 55.84 dB at fast.
     - ``model`` (row ``model_sndr``, pending)
