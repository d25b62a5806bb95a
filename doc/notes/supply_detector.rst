.. ==========================================================================
.. supply_detector.rst    Supply detector that holds ARM low on a ramp
.. ==========================================================================

Supply detector in the wake block
=================================

1. Circuit
----------

The wake block holds ARM low until the supply gives the discriminator's first
stages their headroom. R_DET (res_high_po, 0.35 by 440 um, about 380 kOhm)
feeds two diode-connected NMOS in parallel (MN_DD1 and MN_DD2, 3/0.5 um each)
from VDD. Their gate node DET drives the sense PMOS MP_DS (3/0.25 um) from
VDD and a pull-down mirror MN_DM (0.42/1 um), whose drains meet at GOOD. MP_DS
wins once VDD less the diode drop exceeds its own threshold, and an inverter
turns GOOD into LOW. LOW joins EN_B and the stretched ARM_N in the NOR that
drives ARM (MP_AL in series with the pull-up, MN_AL in parallel with the
pull-down), so it lowers ARM without the stretch and raises it at once.

While LOW is high, a second mirror branch (MN_DH through MN_DHS) doubles the
pull-down. Once the supply is good the branch opens, and the supply must fall
43 to 59 mV further before LOW rises again. A supply that creeps through the
trip therefore gives one clean edge on LOW and no burst of short ARM pulses.

MN_DEN (gate EN_I) lies in the diodes' source. In sleep it is off, R_DET lifts
DET to VDD, MP_DS is off and MN_DM holds GOOD low, so no branch conducts. The
mirrors' sources go to VSS and not through MN_DEN for that reason (section 4).
Below the PMOS threshold (about 0.9 V) MP_DS is off whatever EN does, and
MN_DM is on, so LOW follows the supply from about 0.45 V.

The detector's branches carry 2.3 to 3.6 uA with EN high at full supply
(stand-alone, section 2), 5 uW at tt, which slow-mode power carries beside its
1.47 mW. At a wake-up from
full supply LOW falls 0.3 to 2.9 ns after EN rises, within the first 3% of
SETTLE.

2. Trip level
-------------

The level is set by the ramp runs of the startup bench on the block as it
was before the detector (every block extracted, fast mode, 100 us ramp). The
bias reference starts and Z, the discriminator's output into the ARM NAND,
falls below half the supply for good at 1.07 V at tt, 1.17 V at ss_cold,
1.00 V at ss_hot and 1.03 V at ff_hot. That need falls with temperature, and
so does a trip made of an NMOS diode drop and a PMOS threshold.

The table gives the detector's trip on a rising and a falling supply.
Stand-alone is the detector alone with the schematic's devices on a 0 to
1.9 V triangle of 100 us each way. Layout is the drawn wake block on the
supply-trip part of ``benches/wake_settle.sp``.

=========  ===========  ============  ===========  ============  ============
Corner     Rising,      Falling,      Rising,      Falling,      Discriminator
           stand-alone  stand-alone   layout       layout        quiet from
=========  ===========  ============  ===========  ============  ============
tt         1.35 V       1.30 V        1.367 V      1.308 V       1.07 V
ss_cold    1.54 V       1.50 V        1.559 V      1.509 V       1.17 V
ss_hot     1.18 V       1.12 V        1.193 V      1.123 V       1.00 V
ff_hot     1.13 V       1.07 V        1.134 V      1.067 V       1.03 V
=========  ===========  ============  ===========  ============  ============

The drawn ss_cold trip lies 151 mV under the 1.71 V supply of the ss
corners, and the rising trip is 0.10 to 0.39 V over the discriminator's
need. A trip set lower at ss_cold would give less than 0.1 V at ff_hot,
because the detector's spread over the corners (0.43 V) is wider than the
discriminator's (0.17 V). The rows ``supply_trip`` (1.05 to 1.60 V) and
``supply_hysteresis`` (20 mV or more) of ``signoff/wake.toml`` hold the drawn
figures at every corner in both modes.

3. Results
----------

The table gives the figures of the benches that the detector can move, with
every block extracted and the detector drawn. The startup and standby figures
cover tt, ss_cold, ss_hot and ff_hot in both modes, the others the corners
named. The run folders lie under ``build/h_wake/``.

==========================================  =====================  =========================
Figure                                      Value                  Run
==========================================  =====================  =========================
startup.early_rises, 100 us and 10 us       0 everywhere           layout_startup_standby
startup.hits_correct, both ramps            4 and 4 everywhere     layout_startup_standby
startup.ratio                               0.99995 to 1.00021     layout_startup_standby
startup.idd_ramp_ua, tt, fast               2123.2 uA              layout_startup_standby
standby.idd_ua, worst (ff_hot, fast)        0.462 uA               layout_startup_standby
wake.wake_ns, tt and ss_cold                150 and 175 ns         layout_wake
arm.arm_pulse_ns, tt                        5.08 to 5.18 ns        layout_arm_mode_powerdown
arm.hit_runts, mode.false_hits, tt          0                      layout_arm_mode_powerdown
mode.fast_switched_armed, tt                0                      layout_arm_mode_powerdown
powerdown.false_edges, tt                   0                      layout_arm_mode_powerdown
powerdown.high_after_fall_ns, tt            1.084 ns               layout_arm_mode_powerdown
wake_settle.settle_ns                       98.8 to 162.2 ns       wake_signoff_final
power.power_mw, tt, slow                    1.478 mW               layout_power
==========================================  =====================  =========================

The 10 us ramp of these runs went on through the three EN dips; it now stops
after its first pulse (doc/notes/ci_time.rst). The supply current after the
ramp at tt in fast mode grew by 2.8 uA against
the last whole run before the detector (2120.5 uA), and slow-mode power at tt
by 5 uW (1.473 mW before). Early rises are counted where HIT crosses half the
full supply. On every ramp HIT stayed under 30% of the supply from 0.45 V up
to the first pulse, at most 140 mV (ss_cold, 10 us ramp), so no rise was
hidden under that level.

The planted fault ``tests/faults/startup_device_removed.patch``, applied to a
copy with the detector, still leaves the startup bench without a ratio at tt
and ss_cold in both modes, so row start_up fails (run ``fault_startup``).
In that copy the reference started only at 1.67 V on the 100 us ramp at
ss_cold in fast mode, above the detector's trip, and HIT rose once as it
started. The detector watches the supply and not the bias, so a reference
that starts late is left to row start_up.

4. Failures met
---------------

The first cuts were run on the stand-alone testbench of section 2, which is
not kept in the repository.

- A PMOS diode (2/0.5 um) over a resistor, sensed by an NMOS, never tripped
  below 1.9 V. The sense node reached 0.62 V at 1.8 V (tt), because the
  diode ran at 6.5 uA and the kit's pfet_01v8 needs about 1.04 V of Vsg for
  0.5 uA even at 1/1 um. The kept circuit puts the PMOS threshold in the
  sense device (12 squares, under 0.2 uA at the trip) and runs the NMOS
  diode at a low density (6/0.5 um).
- A resistor divider into an NMOS sense with a long PMOS pull-up tripped at
  0.78 to 1.18 V when the tap was raised, and at 1.59 V to above 1.9 V
  when it was lowered. Below its own threshold the pull-up is off and the
  sense wins, so the level followed the PMOS threshold and not the
  divider. The default
  state must come from an NMOS, which conducts from about 0.5 V, so the kept
  circuit pulls GOOD down with a mirror and up with the PMOS.
- LOW taken from GOOD through two inverters read 0 to 0.25 V at a supply
  of 0.5 to 0.6 V, where ARM must already be held. A kit PMOS below its
  threshold cannot hold a node high against an NMOS, so LOW is one inverter
  from GOOD, which is low by default.
- A resistor segment shorted by an NMOS gated by GOOD gave 1 to 8 mV of
  hysteresis. The switch's source sat at the diode's 0.6 V, so it barely
  conducted near the trip. The switched second mirror branch gives 43 to
  59 mV.
- The first drawn circuit had the mirrors on the diodes' source node and
  clamped GOOD to VSS in sleep. R_DET, a diode and the mirror then conducted
  into the clamp, DET fell to 0.83 V and turned MP_DS on against the clamp
  as well. The stand-alone testbench gave 20 uA in sleep at tt and 38 uA at
  ff_hot (1.89 V), against the 2 uA standby row. The mirrors' sources were
  moved to VSS and the clamp removed (section 1), which gives 0.05 to 0.14 nA
  there. A PMOS clamp of GOOD to VDD also removed the path, but left LOW low
  up to 0.59 V at ss_cold on the ramp, because EN_I rises late there.
- Adding a fourteenth track raised the PMOS row and the DLY_RC route on
  metal4 with it, above C_DLY's top plate. LVS lost DLY_RC and DRC found
  metal4 spacing errors (``signoff run signoff/wake.toml --only drc,lvs``).
  The route stays at 19.6 um, inside the plate.
