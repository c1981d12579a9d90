# Control codes per corner: the word the control register holds for a 0 dBm
# blocker at LO 0.8 GHz. Found by analysis/nis_tune.tcl (make tune), which
# prints the table lines below from the DC transfer and the Fourier analysis
# (Id 2.5, 3.0 and 3.5 mA searched at every corner; the Id kept is the one
# whose chosen Vc costs the wanted signal least, or the nominal 3.0 mA when
# that is within 0.25 dB of the best): among the codes that suppress
# at least 6 dB more than the limit, the one that costs the wanted signal
# least (margin for mismatch and the code step).
#   vc   nominal Vc of the Vc code (V) = Ivc x 4 kohm, 5 mV per LSB (milestone 1)
#   id   tail current Id (mA) = 40 x Iref_id
# vc_lin: magnitude of the fixed negative Vc of linear mode (V).
namespace eval codes {
    variable vc_lin 0.30
    variable vc_lsb 0.005
    variable table {
        {tt -40} {0.215 3.0}   {tt 27} {0.200 3.0}   {tt 85} {0.200 3.0}
        {ss -40} {0.215 3.5}   {ss 27} {0.205 3.5}   {ss 85} {0.200 3.0}
        {ff -40} {0.190 3.5}   {ff 27} {0.200 3.5}   {ff 85} {0.215 3.0}
        {sf -40} {0.220 3.5}   {sf 27} {0.210 3.5}   {sf 85} {0.205 3.5}
        {fs -40} {0.215 3.0}   {fs 27} {0.205 3.0}   {fs 85} {0.215 2.5}
    }
    proc lookup {corner temp} {
        variable table
        foreach {k v} $table {
            if {[lindex $k 0] eq $corner && [lindex $k 1] == $temp} { return $v }
        }
        # mismatch libraries use the code of their process corner
        regsub {_mm$} $corner {} base
        if {$base ne $corner} { return [lookup $base $temp] }
        error "no control code for corner $corner at $temp C in spec/codes.tcl (run make tune)"
    }
}
