# ------------------------------------------------------------------------------
# logic_sim.test  kit cell models without specify blocks
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set argv0 [file join $here logic_sim.test]
source [file join $here .. scripts logic_sim.tcl]

set cell {module sg13g2_dfrbpq_1 (Q, CLK, D, RESET_B);
	output Q;
	input CLK, D, RESET_B;
	wire delayed_D, delayed_RESET_B, delayed_CLK;
	ihp_dff_r (int_fwire_IQ, notifier, delayed_CLK, delayed_D, int_fwire_r, xcr_0);
	specify
		ifnone (posedge CLK => (Q +: D)) = (0, 0);
	endspecify
endmodule
}

test strip-specify {the specify block goes} -body {
    string match *ifnone* [logic_sim::cells_without_specify $cell]
} -result 0

test tie-delayed {each delayed input is tied to its input before endmodule} -body {
    lrange [split [logic_sim::cells_without_specify $cell] \n] 5 8
} -result [list "\tassign delayed_D = D;" "\tassign delayed_RESET_B = RESET_B;" "\tassign delayed_CLK = CLK;" endmodule]

test open-specify {a specify block without its end fails} -body {
    logic_sim::cells_without_specify [string map {endspecify ""} $cell]
} -returnCodes error -match glob -result {*without endspecify*}

test open-specify-next-module {a specify block open at the next module fails} -body {
    logic_sim::cells_without_specify [string map {endspecify ""} $cell$cell]
} -returnCodes error -match glob -result {*left open*}

test no-module {a file without a module fails} -body {
    logic_sim::cells_without_specify "// nothing here\n"
} -returnCodes error -match glob -result {*no module*}

cleanupTests
