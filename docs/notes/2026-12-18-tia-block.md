# 2026-12-18: the TIA as a block (issue 33)

What was done, in the order it was done, and what was tried and dropped. The
current report is `docs/tia.md` ("Its own specification", "The block bench",
"Figures", "Second routes").

## The source at the TIA's pins

nis_gm's output impedance was measured on the nis-ac deck (tt 27, linear
mode) with an AC current into its outputs through the static mixer switches
and the outputs held at 0.8 V through large inductors: 1978 ohm differential
at 0.1 MHz, 1977 at 0.63 MHz, 1939 ohm and -4.0 degrees at 10 MHz (0.6 pF per
side). The deck was a hand edit of the make-generated one in a working clone
and is not committed; the figures are in the bench's header with how they
were taken.

## One deck a point

The first bench had one ngspice run per analysis (an .ac deck and a
transient deck run five to seven times): 45-70 s a schematic point, of which
about 7 s per run were ngspice reading the kit (an empty deck with the kit's
tt section takes 7.2 s here). One deck with every analysis, the transients'
stimuli switched by DC control sources that `alter` sets between runs, takes
12-18 s a schematic point and 50-58 s at pex, and the small-signal and the
transient routes see the same mismatch sample by construction.

## The blocker's drop

The first measure fitted the wanted in the run with the blocker alone (one
run). Against the difference of two runs (the wanted and the wanted
reversed) it read 0.31 against 0.34 dB at tt 27 and 0.14 against 0.12 dB at
ff -40 pex: a 20 % gap. Two causes, found in turn:
- the tones were switched on at once; the blocker's onset leaves a transient
  through the IF pole (about 0.9 V at the onset, 150 ns time constant) that
  the one-period fit window still saw. A raised-cosine onset over 0.3 us took
  the tt 27 gap to 0.29 against 0.29 dB;
- at pex the layout's asymmetry turns the blocker's rectified common-mode
  current into a slow differential drift, which the single fit reads as
  wanted (0.081 against 0.104 dB at ff -40 pex). A ramp term in the fit made
  it worse (the ramp and the wanted are not orthogonal over one period).
The difference of the runs with the wanted and with it reversed cancels
everything that does not change sign with the wanted, so it became the
figure; the second route is the run with the wanted less the run with the
blocker alone, over the .ac's transimpedance: 3.3 % apart at most over make
test's 26 points.

## The noise band

The first measure integrated the noise density between the first and the
last point inside 0.35-1.4 MHz and divided by the whole band: 7 % low. The
synthetic TIA of `checks/gate_tia.tcl` (5 pA/rtHz flat) read 4.64; the band's
edges are now interpolated (it reads 5.00).

## The common-mode step's second route

The step response from the .ac of the input common mode (the integral of
Re Z(w) sin(wt) / w, Re Z(w)/w linear between the .ac's points, each piece
integrated exactly) agrees with the transient within 2-4 ns at the
schematic's points and 0-8 ns at pex without mismatch. At pex with mismatch the response rings at about 15 MHz
near the 1 % level, and the 50 uA step rings more than the small-signal
response: 272 against 224 ns at seed 3, 270 against 222 at seed 8. The
tolerance is 25 %; a factor of 2 is caught (make tia-xfault, cm_double).
