#!/usr/bin/env tclsh
# Each block's shortest bench at the crossed corners of scripts/crossed.toml
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cores [expr {[llength $argv] ? [lindex $argv 0] : 8}]

# signoff sim prints each row against its limit; its exit status is passed on.
set status [catch {exec signoff sim scripts/crossed.toml ota_ac int_settle clockgen_order bias_startup \
    comp_threshold -j $cores --out build/crossed >@stdout 2>@stderr}]
exit $status
