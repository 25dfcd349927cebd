# The verdict lines that scripts/signoff.tcl prints last, read from signoff logs in tests/cases
source [file join [file dirname [file normalize [info script]]] .. lib sim.tcl]
source [file join [file dirname [file normalize [info script]]] .. lib verdict.tcl]

proc case_log {name} { sim::read [file join $::here cases $name.log] }

test verdict_pass_is_its_verdict_alone {
    verdict::summary signoff/birca.toml [case_log signoff_pass] 0
} [list "signoff/birca.toml: SIGNOFF PASS birca: 3 passed; not applicable: rebuilt"]

test verdict_open_with_exit_zero_is_its_verdict_alone {
    verdict::summary signoff/integrator_core.toml [case_log signoff_open] 0
} [list "signoff/integrator_core.toml: SIGNOFF OPEN integrator_core (not signed off): 5 passed; open: spec; not applicable: lef, rebuilt, goals"]

test verdict_fail_lists_each_failed_check_and_item_off_the_pending_list {
    verdict::summary signoff/birca.toml [case_log signoff_fail] 1
} [list "signoff/birca.toml: SIGNOFF FAIL birca (not signed off): 1 passed; failed: spec, faults" \
    "  FAIL  spec         18 of 20 items passed, 1800 s" \
    "  fail model_agreement: 3 LSB (at most 2) at ss_hot; 4 values from 0 to 3, 1 outside" \
    "  ERROR faults       2 of 3 items passed, 388 s" \
    "  error core_c2_unit_short: the project could not be copied: no space left on device"]

test verdict_missing_gives_the_end_of_the_log {
    verdict::summary signoff/birca.toml [case_log signoff_cut] 1
} [list "signoff/birca.toml: no verdict (exit 1); its log ends:" \
    "  signoff 1.6c: birca (models, ihp-sg13g2); logs in build/signoff/birca" \
    "  PASS  lock         2 of 2 items passed, 0 s" \
    "  Traceback (most recent call last):" \
    "    File \"cli.py\", line 1, in main" \
    "  KeyError: 'FLOW_HOME'"]

test verdict_of_an_empty_log {
    verdict::summary signoff/birca.toml "" 1
} [list "signoff/birca.toml: no verdict (exit 1); its log ends:"]
