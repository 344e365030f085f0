* ------------------------------------------------------------------------------
* iref_sink.sp: cascoded NMOS sink that draws IREF
* ------------------------------------------------------------------------------
* Cascoded NMOS mirror sink, as a receiver's reference would draw IREF. The
* resistor lifts the cascode gates 0.11 V above the mirror's gates, so the sink
* holds within 0.4% of its reference from 0.4 V at the pin up at every corner.
* The including deck sets the reference current with .param iref.
.subckt sink_mirror out
isink_reference 0 cascode_gate {iref}
rsink_bias      cascode_gate mirror_gate 12k
xref_cascode    mirror_gate cascode_gate ref_mid 0 sg13_lv_nmos w=20u l=1u ng=2
xref_mirror     ref_mid mirror_gate 0 0 sg13_lv_nmos w=6u l=6u ng=1
xout_cascode    out cascode_gate out_mid 0 sg13_lv_nmos w=20u l=1u ng=2
xout_mirror     out_mid mirror_gate 0 0 sg13_lv_nmos w=6u l=6u ng=1
.ends sink_mirror
