read_liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_verilog top.v
link_design top
read_sdf $::env(SDF)
foreach out {out1 out2} {
  foreach kind {max min} {
    report_checks -unconstrained -path_delay $kind -from in -to $out -rise_to $out -format full -digits 4
  }
}
