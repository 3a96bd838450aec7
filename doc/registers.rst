Registers
=========

The host reaches the logic through an APB3 slave (``adpll_regs``) clocked by REF, so the host's bus
must be bridged into the reference clock domain. Every transfer completes in its access phase and
``pready`` is held high. Addresses are byte addresses of 32-bit registers. Bits not listed read as 0
and are ignored on a write.

Reset values are module parameters of ``adpll_regs``. A deck without an APB master, such as the
transistor benches' d_cosim instance, therefore starts in the state that its parameters give. The
defaults are listed below.

Register map
------------

.. list-table::
   :header-rows: 1
   :widths: 8 11 15 7 8 16 35

   * - Address
     - Register
     - Field
     - Bits
     - Access
     - Reset
     - Meaning
   * - 0x00
     - CTRL
     - enable
     - 0
     - RW
     - ENABLE_RESET (1)
     - Runs the start-up sequencer. An FCW write restarts it only while this bit is set.
   * -
     -
     - mode
     - 2:1
     - RW
     - MODE_RESET (0)
     - 0 automatic, 1 manual codes from CODES, 2 hold the codes in use. Mode 3 is reserved.
   * -
     -
     - restart
     - 3
     - W, reads 0
     - 0
     - Writing 1 restarts the sequencer from the beginning. The bit clears itself.
   * -
     -
     - dither_enable
     - 4
     - RW
     - DITHER_RESET (1 in adpll_core's power-up start, 0 where it starts from presets)
     - Drives DITHER[2:0] and learns the bit delays. At 0 the DITHER pins are held at 0.
   * - 0x04
     - FCW
     - fcw
     - 23:0
     - RW
     - FCW_RESET (16121856, FCW 30.75)
     - Frequency control word, 5 integer and 19 fractional bits, f_DCO = FCW · 130 MHz. A write while
       enabled restarts the sequencer at band search.
   * - 0x08
     - LOOP
     - alpha_shift
     - 2:0
     - RW
     - ALPHA_RESET (0)
     - Signed power-of-two change of the proportional gain (-4 to 3), 0 for the nominal gain.
   * -
     -
     - rho_shift
     - 6:4
     - RW
     - RHO_RESET (0)
     - Signed power-of-two change of the integral gain (-4 to 3), 0 for the nominal gain.
   * -
     -
     - dco_trim
     - 11:8
     - RW
     - TRIM_RESET (8)
     - IB_DCO current trim.
   * - 0x0C
     - CODES
     - coarse
     - 6:0
     - W manual, R in use
     - COARSE_RESET (64)
     - A write sets the manual coarse code. A read returns the coarse code in use.
   * -
     -
     - fine
     - 14:8
     - W manual, R in use
     - FINE_RESET (32)
     - A write sets the manual fine code (0 to 64). A read returns the fine code in use.
   * - 0x10
     - STATUS
     - locked
     - 0
     - RO
     - 0
     - The lock detector reports lock.
   * -
     -
     - loss_of_lock
     - 1
     - RO, W1C
     - 0
     - Set when the lock detector reports a loss, and whenever the sequencer leaves tracking for
       any cause but a clear of enable (an FCW write, a restart, a change of mode). Held until 1
       is written to it. A loss in the cycle of the clear wins.
   * -
     -
     - cal_done
     - 2
     - RO
     - 0
     - K_res and DCO gain calibrations are complete.
   * -
     -
     - band_fail
     - 3
     - RO
     - 0
     - Band search found the target outside the coarse bank.
   * -
     -
     - kres_fail
     - 4
     - RO
     - 0
     - The K_res count failed on each of its four tries: uneven landings over the window's taps, a
       count that did not fill, a missing or saturated residue code, or a SUD reading that does not
       agree with the code density.
   * -
     -
     - seq_state
     - 11:8
     - RO
     - 0
     - State code of the start-up sequencer.
   * - 0x14
     - KRES
     - kres
     - 11:0
     - RO
     - KRES parameter (1467, K_res 5.73)
     - K_res in use, fine steps per coarse tap with 8 fractional bits. The power-up sequence
       replaces it with the count described under K_res and T_fine below.
   * - 0x18
     - MON_MEAN
     - mean
     - 31:0
     - RO
     - 0
     - Mean phase error of the last 256-cycle window in fs, two's complement.
   * - 0x1C
     - MON_RMS
     - rms
     - 31:0
     - RO
     - 0
     - Root-mean-square phase error of the last 256-cycle window in fs.

Errors
------

``pslverr`` is asserted in the access phase of a transfer to an address outside the map (including a
misaligned one), of a write to KRES, MON_MEAN or MON_RMS, and of a write that carries mode 3 or a fine
code above 64. Such a write changes no register and pulses neither restart nor the sequencer's FCW
restart.

Monitor
-------

``adpll_mon`` sums the phase error and its square over 256 cycles in which the phase error is valid,
so cycles in which the loop is held do not count. At the end of each window it scales both results by
the DCO period 1/(FCW · 130 MHz), which it divides out of the FCW register after every change, off the
per-cycle path. The results reach MON_MEAN and MON_RMS less than 60 cycles after the window's last
sample, and a new window starts at once, so they change every 256 cycles.

MON_RMS includes the mean, so a static offset reads the same in both registers. The standard deviation
is sqrt(MON_RMS² - MON_MEAN²). The phase error has 12 fractional bits of a UI (61 fs at 4 GHz), and
the monitor adds at most 1 fs to the mean and 5 fs to the rms. In the unit testbench a static offset of
30 ps at FCW 30.75 (491 phase-error LSB) reads 29.987 ps in both registers.

K_res and T_fine
----------------

The sequencer's K_res count needs neither preset. It first finds the DCO period in coarse taps, P,
from 1,024 conversions while the fine code jumps through the bank: a sampled code spanning 12 tap
delays holds 24 / P CKV edges on average, whatever K_res, T_fine or the duty cycle. The count then
takes 16,384 landings on the taps that lie wholly inside one period, tap 1 to the last tap with
tap + 1 <= P, and K_res is the number of full residue codes over their share of those landings. T_fine
is then set to P · K_res and refined by the phase-bin measurement of the period once the loop runs.
In the logic bench, from the package presets, K_res reads 5.789, 5.406 and 6.078 for a model of
5.73, 5.36 and 6.07 at tt, ss and ff, and the loop locks at FCW 30.75.

Dither
------

With dither_enable set, DITHER[2:0] comes from a 31-bit LFSR (x^31 + x^28 + 1). Bit 0 is one tap of
the register, and bits 1 and 2 are sums of two and three taps, which are phases of the same sequence
far beyond any lag the loop sees. Taps of one register would repeat a bit a few cycles later. All eight
codes occur, and in the unit testbench no bit agrees with another, or with itself, by more than 0.05
away from one half at any lag up to 64 cycles. The pins change on the falling edge of REF, so a code is
steady through every conversion.

While the loop tracks, the delay of each bit is learnt by correlating the wrapped phase error with that
bit taken as ±1, and the phase detector adds the applied code's delay back to the reading, because the
dither delays REF ahead of the chain. The learnt delays have 6 fractional bits (1/64 step), start from
1/8, 1/4 and 1/2 step, and settle with a time constant of about 128 · T_fine tracking cycles (3,700
cycles at T_fine = 29). Samples with a phase error beyond 1/4 UI are skipped, because there the dither
alone could have wrapped the phase error. The learning needs the offset between REF and CKV to cover
the fine step evenly, which a drifting offset does (FCW 30.0001 among others). With the offset held in
lock at FCW 30.75 or at an integer FCW with 1 ps of jitter, the learnt delays are off by more than 1/16
step, which is listed as a miss.

While the dither runs in tracking, 1/T_fine follows the correlation of the phase error with the landing
phase, so that a change of the TDC's delays with temperature is followed without the phase bins, which
never fill at FCW 30.75. Without the dither the four landings of FCW 30.75 keep fixed quantisation
errors, whose chance slope would pull T_fine by up to one step in T_fine, so T_fine is held.
