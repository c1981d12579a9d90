# Word format of the control register (ctrl_reg) and its DAC (ctrl_dac).
# The one place the code widths live: change vc_bits / id_bits here, then
# `make ctrl_gen` rewrites cells/ctrl_reg.spice and cells/ctrl_dac.spice
# (make test fails while the committed netlists differ from the generator).
#
# Word of N = 1 + id_bits + vc_bits bits, sent MSB first on sdi while csn is
# low, one bit per rising sclk edge; the rising edge of csn loads it into the
# holding register, only if exactly N sclk edges came while csn was low.
#   bit N-1                  mode: 1 = nonlinear (Vc current to ivc_nl),
#                                  0 = linear (fixed current to ivc_lin)
#   bits N-2 .. vc_bits      id code, MSB first: Iref_id = id_base + code*id_lsb
#   bits vc_bits-1 .. 0      vc code, MSB first: Ivc_nl  = code*vc_lsb (mode nl)
# Reset (rst_n low) clears the holding register: linear mode, id 0, vc 0.
# Widths are a first guess (issue 4); the NIS milestone may revise them.

namespace eval ctrlword {
    variable vc_bits 6
    variable id_bits 4
    # nominal DAC currents (uA), set by the unit devices in ctrl_dac
    variable id_base 50.0
    variable id_lsb  5.0
    variable vc_lsb  3.125
    variable lin_ua  125.0
    # reference current into ctrl_dac pin ibias (uA), from outside the block
    variable ibias_ua 10.0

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
    proc tostr {w} {
        lassign [unpack $w] nl id vc
        format "%s id=%d vc=%d" [expr {$nl ? "nl" : "lin"}] $id $vc
    }
}
