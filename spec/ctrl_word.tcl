# Word format of the control register (ctrl_reg) and its DACs (ctrl_dac).
# The one place the code widths and LSBs live: change them here, then
# `make ctrl_gen` rewrites cells/ctrl_reg.spice and cells/ctrl_dac.spice
# (make test fails while the committed netlists differ from the generator).
#
# Word of N = 1 + id_bits + vc_bits bits, sent MSB first on sdi while csn is
# low, one bit per rising sclk edge; the rising edge of csn loads it into the
# holding register, only if exactly N sclk edges came while csn was low.
#   bit N-1                  mode: 1 = nonlinear (Vc current to ivc_nl),
#                                  0 = linear (fixed lin_ua to ivc_lin)
#   bits N-2 .. vc_bits      id code, MSB first: Iref_id = id_base + code*id_lsb
#   bits vc_bits-1 .. 0      vc code, MSB first: Ivc_nl  = code*vc_lsb (mode nl)
# Reset (rst_n low) clears the holding register: linear mode, id 0, vc 0.
#
# Milestone-1 steps, through nis_gm (cells/nis_gm.spice header):
#   Id = id_gain x Iref_id: LSB 0.25 mA, id 0..15 = 0.25..4.00 mA: the corner
#   codes use 2.5..3.5 mA; above about 4.25 mA nis_gm alone would break the
#   10 mA i_rf budget (2 Id + about 1.5 mA), and above 4 mA the iref_id pin
#   of nis_gm rises past the DAC headroom at ss 85 C (1.60 V at 5 mA, measured)
#   Vc = Ivc x vc_ohm:      LSB 5 mV,    vc 0..63 = 0..0.315 V
#   linear mode: Vc = -lin_ua x vc_ohm = -0.30 V
# Fixed outputs (no code): iref_cg, iref_ls.

namespace eval ctrlword {
    variable vc_bits 6
    variable id_bits 4
    # nominal DAC currents (uA), set by the unit devices in ctrl_dac
    variable id_base 6.25
    variable id_lsb  6.25
    variable vc_lsb  1.25
    variable lin_ua  75.0
    variable cg_ua   100.0
    variable ls_ua   100.0
    # reference current into ctrl_dac pin ibias (uA), from outside the block
    variable ibias_ua 10.0
    # nis_gm conversion: Id (mA) = id_gain * Iref (mA); Vc (V) = Ivc (A) * vc_ohm
    variable id_gain 40.0
    variable vc_ohm  4000.0

    proc nbits {} { variable vc_bits; variable id_bits; expr {1 + $id_bits + $vc_bits} }
    # word (integer) from fields
    proc pack {nl id vc} {
        variable vc_bits; variable id_bits
        foreach {n v w} [list mode $nl 1 id $id $id_bits vc $vc $vc_bits] {
            if {![string is integer -strict $v] || $v < 0 || $v >= (1 << $w)} {
                error "$n code '$v' out of range 0..[expr {(1 << $w) - 1}]"
            }
        }
        expr {($nl << ($id_bits + $vc_bits)) | ($id << $vc_bits) | $vc}
    }
    # fields {nl id vc} from word
    proc unpack {w} {
        variable vc_bits; variable id_bits
        list [expr {($w >> ($id_bits + $vc_bits)) & 1}] \
             [expr {($w >> $vc_bits) & ((1 << $id_bits) - 1)}] \
             [expr {$w & ((1 << $vc_bits) - 1)}]
    }
    # name of word bit i as the register's output pin
    proc bitname {i} {
        variable vc_bits; variable id_bits
        if {$i < $vc_bits} { return vc$i }
        if {$i < $vc_bits + $id_bits} { return id[expr {$i - $vc_bits}] }
        return nl
    }
    # the word as its bits, most significant (the mode bit) first: the form
    # the benches take as WORD= and print
    proc bitstr {w} {
        set s ""
        for {set i [expr {[nbits] - 1}]} {$i >= 0} {incr i -1} { append s [expr {($w >> $i) & 1}] }
        return $s
    }
    proc tostr {w} {
        lassign [unpack $w] nl id vc
        format "%s id=%d vc=%d" [expr {$nl ? "nl" : "lin"}] $id $vc
    }
    # nominal bias of a code: Vc (V) of a vc code, Id (mA) of an id code
    proc vc_of {code} { variable vc_lsb; variable vc_ohm; expr {$code * $vc_lsb * 1e-6 * $vc_ohm} }
    proc id_of {code} { variable id_base; variable id_lsb; variable id_gain
        expr {($id_base + $code * $id_lsb) * 1e-3 * $id_gain} }
    # code of a bias value; error unless the value is on the code grid and in range
    proc code_of {what value} {
        variable vc_bits; variable id_bits
        if {![string is double -strict $value]} { error "$what '$value' is not a number" }
        set bits [expr {$what eq "vc" ? $vc_bits : $id_bits}]
        set step [expr {$what eq "vc" ? [vc_of 1] : [id_of 1] - [id_of 0]}]
        set zero [expr {$what eq "vc" ? 0.0 : [id_of 0]}]
        set c [expr {($value - $zero) / $step}]
        set k [expr {round($c)}]
        if {abs($c - $k) > 1e-6 || $k < 0 || $k >= (1 << $bits)} {
            error "$what $value is not a $what code (grid $zero + k x $step, k 0..[expr {(1 << $bits) - 1}])"
        }
        return $k
    }
}
