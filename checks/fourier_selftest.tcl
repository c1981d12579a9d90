#!/usr/bin/env tclsh
# fourier_selftest.tcl: the Fourier analysis (analysis/fourier.tcl) on
# transfers with known answers (tests/cases/):
#   a straight line: G_LS = G_SS = slope at every amplitude
#   the ideal zig-zag of thesis eq. 3.3: G_LS = 0 at A = 4 A_clip / (pi G_lin)
#   (eq. 3.4) and there G_SS = G_lin / 2: the ideal zig-zag whose outer slope
#   equals the linear gain sits exactly on a 6.02 dB G_SS drop.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root analysis fourier.tcl]
set fails 0
proc expect {what got want tol} {
    if {abs($got - $want) > $tol} {
        puts "FOURIER-SELFTEST FAIL $what: got $got, want $want +- $tol"
        incr ::fails
    } else {
        puts [format "FOURIER-SELFTEST ok   %s: %.6g (want %.6g +- %.2g)" $what $got $want $tol]
    }
}
set L [fourier::prepare [fourier::read_table [file join $root tests cases fourier_line.tsv]]]
foreach A {0.05 0.5 1.5} {
    expect "line G_LS(A=$A)" [fourier::gls $L $A] 0.02 1e-6
    expect "line G_SS(A=$A)" [fourier::gss $L $A] 0.02 1e-6
}
set Z [fourier::prepare [fourier::read_table [file join $root tests cases fourier_zigzag.tsv]]]
set A [expr {4 * 3e-3 / (acos(-1) * 0.01)}]
expect "zig-zag G_LS at A=4Aclip/(pi Glin)" [fourier::gls $Z $A] 0.0 2e-5
expect "zig-zag G_SS/G_lin there" [expr {[fourier::gss $Z $A] / 0.01}] 0.5 0.002
expect "zig-zag G_SS drop there (dB)" [expr {20*log10(0.01 / [fourier::gss $Z $A])}] 6.02 0.05
# out of range must be an error, not a number
if {![catch {fourier::gls $L 5.0}]} { puts "FOURIER-SELFTEST FAIL amplitude beyond the table gave a number"; incr fails }
if {$fails} { puts "FOURIER-SELFTEST: $fails failed"; exit 1 }
puts "FOURIER-SELFTEST: all passed"
