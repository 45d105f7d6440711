# Each case makes one edit to the written signoff output in scales_output.txt,
# replacing `old` with `new`, and names what the refusal must say

[[case]]
name = "missing_point"
old = "bias fs temp=125.0: iref_ua=7.1, isink_ua=7.7, vbn_mv=290, vbc_mv=580, idd_ua=17.75, icasc_ua=5.6, cascode_match_pct=-21.127\n"
new = ""
says = "signoff printed no bias figures for fs, 125 C"

[[case]]
name = "missing_tail"
old = "bias sf temp=27.0: iref_ua=4.9, "
new = "bias sf temp=27.0: "
says = "iref_ua is missing at sf, 27 C"

[[case]]
name = "missing_cascode"
old = "icasc_ua=6.4, "
new = ""
says = "icasc_ua is missing at ff_bcs, 125 C"

[[case]]
name = "missing_vbc"
old = "bias sf temp=27.0: iref_ua=4.9, isink_ua=5.5, vbn_mv=310, vbc_mv=600, "
new = "bias sf temp=27.0: iref_ua=4.9, isink_ua=5.5, vbn_mv=310, "
says = "vbc_mv is missing at sf, 27 C"

[[case]]
name = "missing_reference_current"
old = "idd_ua=12.25, "
new = ""
says = "idd_ua is missing at sf, 27 C"

[[case]]
name = "garbled_value"
old = "bias ff_bcs temp=27.0: iref_ua=6,"
new = "bias ff_bcs temp=27.0: iref_ua=6.O,"
says = "cannot read iref_ua at ff_bcs, 27 C: '6.O'"

[[case]]
name = "not_a_number"
old = "icasc_ua=3.96,"
new = "icasc_ua=nan,"
says = "icasc_ua at sf, 27 C is nan, not a finite value"

[[case]]
name = "infinite"
old = "iref_ua=7.25,"
new = "iref_ua=inf,"
says = "iref_ua at ss_bcs_lowvdd, 125 C is inf, not a finite value"

[[case]]
name = "zero_tail"
old = "bias ss_wcs temp=27.0: iref_ua=4.1,"
new = "bias ss_wcs temp=27.0: iref_ua=0,"
says = "iref_ua at ss_wcs, 27 C is 0, not positive"

[[case]]
name = "negative_cascode"
old = "icasc_ua=4.7,"
new = "icasc_ua=-4.7,"
says = "icasc_ua at ss_wcs, 125 C is -4.7, not positive"

[[case]]
name = "point_printed_twice"
old = "bias tt temp=125.0: iref_ua=7, isink_ua=7.6, vbn_mv=290, vbc_mv=580, idd_ua=17.5, icasc_ua=5.4, cascode_match_pct=-22.857\n"
new = """bias tt temp=125.0: iref_ua=7, isink_ua=7.6, vbn_mv=290, vbc_mv=580, idd_ua=17.5, icasc_ua=5.4, cascode_match_pct=-22.857
bias tt temp=125.0: iref_ua=7.2, isink_ua=7.8, vbn_mv=290, vbc_mv=580, idd_ua=18, icasc_ua=5.5, cascode_match_pct=-23.611
"""
says = "tt, 125 C is printed twice"

[[case]]
name = "figure_printed_twice"
old = "icasc_ua=3.6, cascode_match_pct=-21.739"
new = "icasc_ua=3.6, cascode_match_pct=-21.739, iref_ua=4.7"
says = "iref_ua is printed twice at ff_bcs, -40 C"

[[case]]
name = "voided_run"
old = "bias tt temp=-40.0: iref_ua=3.8, isink_ua=4.4, vbn_mv=330, vbc_mv=620, idd_ua=9.5, icasc_ua=3.2, cascode_match_pct=-15.789"
new = "bias tt temp=-40.0: ngspice: Error: Transient op failed, timestep too small; see build/scales/spec/bias/tt_temp_-40.0"
says = "cannot parse the signoff line 'bias tt temp=-40.0: ngspice: Error:"

[[case]]
name = "line_without_colon"
old = "bias sf temp=-40.0: iref_ua=3.75,"
new = "bias sf temp=-40.0 iref_ua=3.75,"
says = "cannot parse the signoff line 'bias sf temp=-40.0 iref_ua=3.75,"

[[case]]
name = "temperature_garbled"
old = "bias fs temp=27.0:"
new = "bias fs temp=2x7:"
says = "cannot parse the signoff line 'bias fs temp=2x7:"

[[case]]
name = "point_not_asked_for"
old = "bias fs temp=27.0:"
new = "bias fs temp=85.0:"
says = "signoff printed fs, 85 C, which was not asked for"
