# Rail balance bench tests

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose bps
configure {*}$argv

# Work from the repository root
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set bench [file join $root benches rails.tcl]
set cases [file join tests cases rails]
set scratch [file join build tests rails]
file mkdir $scratch
source $bench

# Run the bench as a user would, returning the exit code, output and messages
proc run_rails {args} {
    set errors [file join $::scratch stderr.txt]
    set code [catch {exec [info nameofexecutable] $::bench {*}$args 2> $errors} output options]
    set status 0
    if {$code} {
        set failure [dict get $options -errorcode]
        if {[lindex $failure 0] ne "CHILDSTATUS"} {
            return [list error $output ""]
        }
        set status [lindex $failure 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set channel [open $errors r]
    set messages [read $channel]
    close $channel
    return [list $status [string trim $output] [string trim $messages]]
}

# Parse "name = value" lines, raising an error on any other line
proc figures {output} {
    set result {}
    foreach line [split $output \n] {
        if {![regexp {^(\S+) = (\S+)$} $line -> name value]} {
            error "unparsed output line \"$line\""
        }
        if {[dict exists $result $name]} {
            error "figure $name printed twice"
        }
        dict set result $name $value
    }
    return $result
}

# Run on one case and pick the named figures, failing unless the run succeeds
proc pick {netlist pairs names} {
    lassign [run_rails [file join $::cases $netlist] {*}$pairs] status output messages
    if {$status ne "0"} {
        error "bench exited with $status: $messages"
    }
    set result [figures $output]
    return [lmap name $names {
        if {![dict exists $result $name]} {
            error "figure $name missing"
        }
        list $name [dict get $result $name]
    }]
}

# Run on one case that must be refused, returning the code, output and last message
proc refusal {args} {
    lassign [run_rails {*}$args] status output messages
    return [list $status $output [lindex [split $messages \n] end]]
}

set summary {max_delta_ff max_coupling_delta_ff worst_pair worst_net}

# Check one hand-computed netlist
#   P: N 1, X 0.5, Y 0.2, VSS 1                 total 2.7 fF
#   N: P 1, X 0.2 + 0.1 = 0.3, Y 0.7, VSS 0.9   total 2.9 fF
#   delta |2.7 - 2.9| = 0.2 fF
#   other nets: X |0.5 - 0.3| = 0.2, Y |0.2 - 0.7| = 0.5, VSS |1.0 - 0.9| = 0.1
#   worst net Y at 0.5 fF, and rail N itself is never an other net of P
test rails-1.1 {hand-computed pair} -body {
    lassign [run_rails [file join $cases hand.spice] P/N] status output
    list $status $output
} -result [list 0 [join {
    {P/N.total_p_ff = 2.7000}
    {P/N.total_n_ff = 2.9000}
    {P/N.delta_ff = 0.2000}
    {P/N.coupling_delta_ff = 0.5000}
    {P/N.coupling_net = Y}
    {max_delta_ff = 0.2000}
    {max_coupling_delta_ff = 0.5000}
    {worst_pair = P/N}
    {worst_net = Y}
} \n]]

test rails-1.2 {progress is reported on stderr} -body {
    lassign [run_rails [file join $cases hand.spice] P/N] status output messages
    list $status $messages
} -result [list 0 [join [list \
    "rails: reading [file join $cases hand.spice]" \
    "rails: read 8 capacitors on 5 nets from [file join $cases hand.spice]" \
    "rails: comparing P/N"] \n]]

# Pick the worst pair and net whichever comes first
test rails-2.1 {worse delta on the first pair, worse coupling on the second} -body {
    pick two_pairs.spice {A/A_N B/B_N} $summary
} -result {{max_delta_ff 0.3000} {max_coupling_delta_ff 0.5000} {worst_pair A/A_N} {worst_net K}}

test rails-2.2 {worse coupling on the first pair, worse delta on the second} -body {
    pick two_pairs.spice {B/B_N A/A_N} $summary
} -result {{max_delta_ff 0.3000} {max_coupling_delta_ff 0.5000} {worst_pair A/A_N} {worst_net K}}

test rails-2.3 {each pair keeps its own figures} -body {
    pick two_pairs.spice {B/B_N A/A_N} {
        A/A_N.delta_ff A/A_N.coupling_delta_ff A/A_N.coupling_net
        B/B_N.delta_ff B/B_N.coupling_delta_ff B/B_N.coupling_net
    }
} -result {{A/A_N.delta_ff 0.3000} {A/A_N.coupling_delta_ff 0.3000} {A/A_N.coupling_net M} {B/B_N.delta_ff 0.0500} {B/B_N.coupling_delta_ff 0.5000} {B/B_N.coupling_net K}}

test rails-3.1 {worse other net sorts first} -body {
    pick nets_first.spice P/N {P/N.coupling_delta_ff P/N.coupling_net}
} -result {{P/N.coupling_delta_ff 0.6000} {P/N.coupling_net M1}}

test rails-3.2 {worse other net sorts second} -body {
    pick nets_second.spice P/N {P/N.coupling_delta_ff P/N.coupling_net}
} -result {{P/N.coupling_delta_ff 0.6000} {P/N.coupling_net M2}}

test rails-3.3 {tied other nets name the first in name order} -body {
    pick tie.spice P/N {P/N.coupling_delta_ff P/N.coupling_net}
} -result {{P/N.coupling_delta_ff 0.2000} {P/N.coupling_net K1}}

# Compare magnitudes, so a signed maximum or minimum picks the wrong net
test rails-4.1 {heavier positive rail} -body {
    pick sign_positive.spice P/N {P/N.delta_ff P/N.coupling_delta_ff P/N.coupling_net}
} -result {{P/N.delta_ff 0.2000} {P/N.coupling_delta_ff 0.3000} {P/N.coupling_net X}}

test rails-4.2 {heavier negative rail} -body {
    pick sign_negative.spice P/N {P/N.delta_ff P/N.coupling_delta_ff P/N.coupling_net}
} -result {{P/N.delta_ff 0.2000} {P/N.coupling_delta_ff 0.3000} {P/N.coupling_net X}}

test rails-5.1 {parallel capacitors add in either direction} -body {
    pick parallel.spice P/N {P/N.total_p_ff P/N.total_n_ff P/N.delta_ff P/N.coupling_delta_ff}
} -result {{P/N.total_p_ff 0.7000} {P/N.total_n_ff 0.6000} {P/N.delta_ff 0.1000} {P/N.coupling_delta_ff 0.1000}}

# Fold case on nets, element names and suffixes
#   Q: out 0.4 + 0.1 + 0.1 = 0.6, Q_N: out_n 0.1 + 0.4 = 0.5, out 0.0001
test rails-6.1 {net names in mixed case} -body {
    pick case.spice Q/Q_N {Q/Q_N.total_p_ff Q/Q_N.total_n_ff Q/Q_N.delta_ff Q/Q_N.coupling_delta_ff Q/Q_N.coupling_net}
} -result {{Q/Q_N.total_p_ff 0.6000} {Q/Q_N.total_n_ff 0.5001} {Q/Q_N.delta_ff 0.0999} {Q/Q_N.coupling_delta_ff 0.5999} {Q/Q_N.coupling_net OUT}}

test rails-6.2 {pair given in lower case} -body {
    pick case.spice q/q_n {q/q_n.delta_ff q/q_n.coupling_delta_ff worst_pair}
} -result {{q/q_n.delta_ff 0.0999} {q/q_n.coupling_delta_ff 0.5999} {worst_pair q/q_n}}

test rails-6.3 {same pair given twice in different case} -body {
    refusal [file join $cases case.spice] Q/Q_N q/q_n
} -result {1 {} {rails: rail q of pair q/q_n is given twice}}

# Read the usual value forms
test rails-7.1 {farads, suffixes, units, continuation and comments} -body {
    pick units.spice P/N {P/N.total_p_ff P/N.total_n_ff P/N.coupling_delta_ff}
} -result {{P/N.total_p_ff 2.3000} {P/N.total_n_ff 2.4000} {P/N.coupling_delta_ff 0.1000}}

test rails-7.2 {accepted values in fF} -body {
    lmap value {1f 1F 1fF 0.123f 1.2e-16 1.2E-16 .5p 2e-3p 1e-6n 1e-18 0} {
        format %.6g [rails::femtofarads $value]
    }
} -result {1 1 1 0.123 0.12 0.12 500 2 1 0.001 0}

test rails-7.3 {refused values} -body {
    lmap value {abc 1x 1e 1.2.3 -1f 1ff5 {} {{c1}} 1fFF} {
        expr {[catch {rails::femtofarads $value}] ? "refused" : "accepted"}
    }
} -result {refused refused refused refused refused refused refused refused refused}

# Refuse every input the bench cannot measure
test rails-8.1 {missing netlist} -body {
    refusal [file join $cases absent.spice] Q/Q_N
} -result [list 1 {} "rails: cannot read netlist \"[file join $cases absent.spice]\""]

test rails-8.2 {garbled value} -body {
    refusal [file join $cases garbled.spice] P/N
} -result {1 {} {rails: line 4: bad capacitance "0.4x5f" in capacitor C2}}

test rails-8.3 {capacitor without a value} -body {
    refusal [file join $cases short_line.spice] P/N
} -result {1 {} {rails: line 4: cannot parse capacitor "C2 N X", expected NAME NET NET VALUE}}

test rails-8.4 {capacitor with an extra field} -body {
    refusal [file join $cases extra_field.spice] P/N
} -result {1 {} {rails: line 4: cannot parse capacitor "C2 N X 0.2f m=2", expected NAME NET NET VALUE}}

test rails-8.5 {rail of a later pair missing, with no partial report} -body {
    refusal [file join $cases two_pairs.spice] A/A_N C/C_N
} -result {1 {} {rails: rail C of pair C/C_N is not in the netlist}}

test rails-8.6 {negative rail missing} -body {
    refusal [file join $cases hand.spice] P/P_N
} -result {1 {} {rails: rail P_N of pair P/P_N is not in the netlist}}

test rails-8.7 {rail wired but without capacitors} -body {
    refusal [file join $cases no_caps.spice] P/N
} -result {1 {} {rails: rail N of pair P/N has no capacitors in the netlist}}

test rails-8.8 {no pair given} -body {
    refusal [file join $cases hand.spice]
} -result {1 {} {rails: no pair given, expected at least one P/N such as Q/Q_N}}

test rails-8.9 {no arguments} -body {
    refusal
} -result {1 {} {rails: usage: tclsh benches/rails.tcl NETLIST PAIR... or tclsh benches/rails.tcl -macro NAME [NETLIST]}}

test rails-8.10 {malformed pairs} -body {
    lmap pair {P P/ /N P/N/X P/p} {
        lassign [refusal [file join $cases hand.spice] $pair] status output message
        list $status [string match "rails: bad pair \"$pair\", *" $message]
    }
} -result {{1 1} {1 1} {1 1} {1 1} {1 1}}

test rails-8.11 {malformed pair message} -body {
    refusal [file join $cases hand.spice] P
} -result {1 {} {rails: bad pair "P", expected P/N such as Q/Q_N}}

test rails-8.12 {capacitor from a net to itself} -body {
    refusal [file join $cases self.spice] P/N
} -result {1 {} {rails: line 5: capacitor C3 connects net X to itself}}

test rails-8.13 {more than one subcircuit} -body {
    refusal [file join $cases nested.spice] P/N
} -result [list 1 {} "rails: line 6: more than one subcircuit in \"[file join $cases nested.spice]\", expected a flat netlist"]

test rails-8.14 {included file} -body {
    refusal [file join $cases include.spice] P/N
} -result {1 {} {rails: line 4: .include is not followed, expected a flat netlist}}

# Check a second hand-computed netlist, two pairs coupled to each other
#   A:   VSS 1.2, A_N 0.4, B 0.25, CLK 0.15                      total 2.00 fF
#   A_N: VSS 1.5, A 0.4, B 0.1 + 0.05 = 0.15, B_N 0.2            total 2.25 fF
#   B:   VSS 2.0, VDD 0.1, A 0.25, A_N 0.15, B_N 0.2              total 2.70 fF
#   B_N: VSS 1.6, VDD 0.55, A_N 0.2, B 0.2                        total 2.55 fF
#   A/A_N delta 0.25, other nets B 0.10, B_N 0.20, CLK 0.15, VSS 0.30
#   B/B_N delta 0.15, other nets A 0.25, A_N 0.05, VDD 0.45, VSS 0.40
#   A/A_N is the worse in total and B/B_N the worse to one net (VDD)
test rails-9.1 {second hand-computed netlist} -body {
    lassign [run_rails [file join tests cases rails_macro hand.spice] A/A_N B/B_N] status output
    list $status $output
} -result [list 0 [join {
    {A/A_N.total_p_ff = 2.0000}
    {A/A_N.total_n_ff = 2.2500}
    {A/A_N.delta_ff = 0.2500}
    {A/A_N.coupling_delta_ff = 0.3000}
    {A/A_N.coupling_net = VSS}
    {B/B_N.total_p_ff = 2.7000}
    {B/B_N.total_n_ff = 2.5500}
    {B/B_N.delta_ff = 0.1500}
    {B/B_N.coupling_delta_ff = 0.4500}
    {B/B_N.coupling_net = VDD}
    {max_delta_ff = 0.2500}
    {max_coupling_delta_ff = 0.4500}
    {worst_pair = A/A_N}
    {worst_net = VDD}
} \n]]

puts "macro mode"
set macro_cases [file join tests cases rails_macro]
unset -nocomplain env(SIGNOFF_NETLIST)

# Run the macro mode on one case, returning the code and the summary
proc macro_summary {args} {
    lassign [run_rails -macro fisbox_sbox4 {*}$args] status output messages
    if {$status ne "0"} {
        error "bench exited with $status: $messages"
    }
    set result [figures $output]
    return [lmap name {
        max_delta_ff max_delta_ff.pair
        max_coupling_delta_ff max_coupling_delta_ff.pair max_coupling_delta_ff.net
    } {
        dict get $result $name
    }]
}

test rails-10.1 {pairs of the macro from its description} -body {
    rails::macro_pairs [file join cells fisbox_sbox4.tcl]
} -result {T1/T1_N T2/T2_N T3/T3_N T4/T4_N X0/X0_N X1/X1_N X2/X2_N X3/X3_N Y0/Y0_N Y1/Y1_N Y2/Y2_N Y3/Y3_N}

test rails-10.2 {a _N net without its partner} -body {
    list [catch {rails::macro_pairs [file join $macro_cases fisbox_orphan.tcl]} message] $message
} -result {1 {rail Z_N of fisbox_orphan has no rail Z beside it}}

test rails-10.3 {a macro without a pair} -body {
    list [catch {rails::macro_pairs [file join $macro_cases fisbox_single.tcl]} message] $message
} -result {1 {fisbox_single has no dual-rail pair}}

test rails-10.4 {a cell of devices} -body {
    list [catch {rails::macro_pairs [file join cells fisbox_and2_1.tcl]} message] $message
} -result {1 {fisbox_and2_1 is a cell of devices, not a macro of instances}}

# Pick the worst pair and net whichever comes first
#   every rail has 1 fF to VSS
#   first:  T1 1.3 to VSS, so T1 0.3 in total and 0.3 to VSS
#           Y3 0.5 to CLK, Y3_N 0.4 to VDD, so Y3 0.1 in total and 0.5 to CLK
#   second: Y3 1.3 to VSS, so Y3 0.3 in total and 0.3 to VSS
#           T1 0.4 to CLK, T1_N 0.5 to VDD, so T1 0.1 in total and 0.5 to VDD
test rails-11.1 {worse total on the first pair, worse coupling on the last to the first net} -body {
    macro_summary [file join $macro_cases sbox4_first.spice]
} -result {0.3000 T1/T1_N 0.5000 Y3/Y3_N CLK}

test rails-11.2 {worse total on the last pair, worse coupling on the first to the second net} -body {
    macro_summary [file join $macro_cases sbox4_second.spice]
} -result {0.3000 Y3/Y3_N 0.5000 T1/T1_N VDD}

test rails-11.3 {every pair is reported, internal rails in lower case} -body {
    lassign [run_rails -macro fisbox_sbox4 [file join $macro_cases sbox4_first.spice]] status output
    set result [figures $output]
    lmap pair {T1/T1_N T2/T2_N X0/X0_N Y3/Y3_N} {
        list [dict get $result $pair.total_p_ff] [dict get $result $pair.total_n_ff]
    }
} -result {{1.3000 1.0000} {1.0000 1.0000} {1.0000 1.0000} {1.5000 1.4000}}

test rails-11.4 {netlist from SIGNOFF_NETLIST} -setup {
    set env(SIGNOFF_NETLIST) [file join $macro_cases sbox4_second.spice]
} -body {
    macro_summary
} -cleanup {
    unset env(SIGNOFF_NETLIST)
} -result {0.3000 Y3/Y3_N 0.5000 T1/T1_N VDD}

test rails-11.5 {netlist given ahead of SIGNOFF_NETLIST} -setup {
    set env(SIGNOFF_NETLIST) [file join $macro_cases sbox4_second.spice]
} -body {
    macro_summary [file join $macro_cases sbox4_first.spice]
} -cleanup {
    unset env(SIGNOFF_NETLIST)
} -result {0.3000 T1/T1_N 0.5000 Y3/Y3_N CLK}

# Refuse a netlist that does not hold every pair of the macro
test rails-12.1 {rail of T2 missing} -body {
    refusal -macro fisbox_sbox4 [file join $macro_cases sbox4_no_t2n.spice]
} -result {1 {} {rails: rail T2_N of pair T2/T2_N is not in the netlist}}

test rails-12.2 {garbled value} -body {
    refusal -macro fisbox_sbox4 [file join $macro_cases sbox4_garbled.spice]
} -result {1 {} {rails: line 21: bad capacitance "1.0.5f" in capacitor C18}}

test rails-12.3 {netlist of another cell} -body {
    refusal -macro fisbox_sbox4 [file join $cases hand.spice]
} -result [list 1 {} "rails: netlist \"[file join $cases hand.spice]\" holds subcircuit hand, expected fisbox_sbox4"]

test rails-12.4 {netlist without a subcircuit} -body {
    refusal -macro fisbox_sbox4 [file join $macro_cases flat.spice]
} -result [list 1 {} "rails: netlist \"[file join $macro_cases flat.spice]\" holds no subcircuit, expected fisbox_sbox4"]

test rails-12.5 {missing netlist} -body {
    refusal -macro fisbox_sbox4 [file join $macro_cases absent.spice]
} -result [list 1 {} "rails: cannot read netlist \"[file join $macro_cases absent.spice]\""]

test rails-12.6 {unknown macro} -body {
    refusal -macro fisbox_absent [file join $macro_cases sbox4_first.spice]
} -result [list 1 {} "rails: [file join $root cells fisbox_absent.tcl]: no such circuit description"]

test rails-12.7 {macro mode arguments} -body {
    lmap arguments {{-macro} {-macro fisbox_sbox4 a.spice b.spice}} {
        lindex [refusal {*}$arguments] 2
    }
} -result [lrepeat 2 {rails: usage: tclsh benches/rails.tcl NETLIST PAIR... or tclsh benches/rails.tcl -macro NAME [NETLIST]}]

file delete -force $scratch
cleanupTests
