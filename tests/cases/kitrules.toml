# one cell per case, named after it, with boxes [x1, y1, x2, y2] in um on each layer
# margin is the expected least margin of the rule in um, applies = false means no shape is subject to it,
# violation and error are fragments of the expected finding text and of the expected failure
# LU.b margins are found by a 1 nm bisection, so a distance that is not a whole nm is read up to 1 nm long

# rule LU.b, one contacted tie with its right edge at x = 0 and N+ to the right
[[case]]
name = "lub_edge_19p99"
rule = "LU.b"
margin = 0.010  # far N+ edge at x = 19.99: 20 - 19.99
[case.shapes]
Activ = [[-2.0, 0.0, 0.0, 2.0], [1.0, 0.0, 19.99, 2.0]]
pSD = [[-2.2, -0.2, 0.0, 2.2]]
Cont = [[-1.08, 0.92, -0.92, 1.08]]

[[case]]
name = "lub_edge_20p01"
rule = "LU.b"
margin = -0.010  # far N+ edge at x = 20.01: 20 - 20.01
[case.shapes]
Activ = [[-2.0, 0.0, 0.0, 2.0], [1.0, 0.0, 20.01, 2.0]]
pSD = [[-2.2, -0.2, 0.0, 2.2]]
Cont = [[-1.08, 0.92, -0.92, 1.08]]

# tie corner at the origin, the far N+ corner on a diagonal from it
[[case]]
name = "lub_diagonal_19p99"
rule = "LU.b"
margin = 0.0101  # far corner (14.135, 14.135): 20 - 14.135 * sqrt(2) = 20 - 19.9899
tolerance = 0.0015
[case.shapes]
Activ = [[-2.0, -2.0, 0.0, 0.0], [1.0, 1.0, 14.135, 14.135]]
pSD = [[-2.2, -2.2, 0.0, 0.0]]
Cont = [[-1.08, -1.08, -0.92, -0.92]]

[[case]]
name = "lub_diagonal_20p004"
rule = "LU.b"
margin = -0.0041  # far corner (14.145, 14.145): 20 - 14.145 * sqrt(2) = 20 - 20.0041
tolerance = 0.0015
[case.shapes]
Activ = [[-2.0, -2.0, 0.0, 0.0], [1.0, 1.0, 14.145, 14.145]]
pSD = [[-2.2, -2.2, 0.0, 0.0]]
Cont = [[-1.08, -1.08, -0.92, -0.92]]

# far corner at 22.5 degrees, where an octagon grown by 20 um reaches 21.6 um
[[case]]
name = "lub_angle_19p987"
rule = "LU.b"
margin = 0.0130  # far corner (18.465, 7.65): 20 - sqrt(340.956225 + 58.5225) = 20 - 19.9870
tolerance = 0.0015
[case.shapes]
Activ = [[-2.0, -2.0, 0.0, 0.0], [1.0, 1.0, 18.465, 7.65]]
pSD = [[-2.2, -2.2, 0.0, 0.0]]
Cont = [[-1.08, -1.08, -0.92, -0.92]]

[[case]]
name = "lub_angle_20p003"
rule = "LU.b"
margin = -0.0027  # far corner (18.48, 7.655): 20 - sqrt(341.5104 + 58.599025) = 20 - 20.0027
tolerance = 0.0015
[case.shapes]
Activ = [[-2.0, -2.0, 0.0, 0.0], [1.0, 1.0, 18.48, 7.655]]
pSD = [[-2.2, -2.2, 0.0, 0.0]]
Cont = [[-1.08, -1.08, -0.92, -0.92]]

# a tie without Cont at x = 12 to 14 is no tie
[[case]]
name = "lub_uncontacted_tie_ignored"
rule = "LU.b"
margin = 9.0  # N+ x = 1 to 11, only the left tie counts: 20 - 11 (14 if the right one counted)
[case.shapes]
Activ = [[-2.0, 0.0, 0.0, 2.0], [1.0, 0.0, 11.0, 2.0], [12.0, 0.0, 14.0, 2.0]]
pSD = [[-2.2, -0.2, 0.0, 2.2], [12.0, -0.2, 14.2, 2.2]]
Cont = [[-1.08, 0.92, -0.92, 1.08]]

[[case]]
name = "lub_only_uncontacted_tie"
rule = "LU.b"
violation = "no substrate tie"
[case.shapes]
Activ = [[-2.0, 0.0, 0.0, 2.0], [1.0, 0.0, 11.0, 2.0]]
pSD = [[-2.2, -0.2, 0.0, 2.2]]

[[case]]
name = "lub_no_tie"
rule = "LU.b"
violation = "no substrate tie"
[case.shapes]
Activ = [[0.0, 0.0, 5.0, 2.0]]

# N+ 30 um from the tie, but in a well or under a block layer
[[case]]
name = "lub_nplus_in_nwell"
rule = "LU.b"
applies = false
[case.shapes]
Activ = [[-2.0, 0.0, 0.0, 2.0], [30.0, 0.0, 32.0, 2.0]]
pSD = [[-2.2, -0.2, 0.0, 2.2]]
Cont = [[-1.08, 0.92, -0.92, 1.08]]
NWell = [[29.0, -1.0, 33.0, 3.0]]

[[case]]
name = "lub_nplus_under_pwell_block"
rule = "LU.b"
applies = false
[case.shapes]
Activ = [[-2.0, 0.0, 0.0, 2.0], [30.0, 0.0, 32.0, 2.0]]
pSD = [[-2.2, -0.2, 0.0, 2.2]]
Cont = [[-1.08, 0.92, -0.92, 1.08]]
"PWell.block" = [[29.0, -1.0, 33.0, 3.0]]

[[case]]
name = "lub_nplus_under_nsd_block"
rule = "LU.b"
applies = false
[case.shapes]
Activ = [[-2.0, 0.0, 0.0, 2.0], [30.0, 0.0, 32.0, 2.0]]
pSD = [[-2.2, -0.2, 0.0, 2.2]]
Cont = [[-1.08, 0.92, -0.92, 1.08]]
"nSD.block" = [[29.0, -1.0, 33.0, 3.0]]

# N+ at x = 0 to 2 between a tie at x = 7 to 9 and one at x = -12 to -10
[[case]]
name = "lub_two_ties_near_first"
rule = "LU.b"
margin = 13.0  # x = 0 lies 7 from the near tie and 10 from the far one: 20 - 7 (8 with the far tie alone)
[case.shapes]
Activ = [[0.0, 0.0, 2.0, 2.0], [7.0, 0.0, 9.0, 2.0], [-12.0, 0.0, -10.0, 2.0]]
pSD = [[7.0, -0.2, 9.2, 2.2], [-12.2, -0.2, -10.0, 2.2]]
Cont = [[7.92, 0.92, 8.08, 1.08], [-11.08, 0.92, -10.92, 1.08]]

[[case]]
name = "lub_two_ties_far_first"
rule = "LU.b"
margin = 13.0  # as lub_two_ties_near_first
[case.shapes]
Activ = [[-12.0, 0.0, -10.0, 2.0], [7.0, 0.0, 9.0, 2.0], [0.0, 0.0, 2.0, 2.0]]
pSD = [[-12.2, -0.2, -10.0, 2.2], [7.0, -0.2, 9.2, 2.2]]
Cont = [[-11.08, 0.92, -10.92, 1.08], [7.92, 0.92, 8.08, 1.08]]

# one tie at x = -2 to 0, N+ at x = 1 to 5 (margin 15) and at x = -14 to -3 (margin 8)
[[case]]
name = "lub_two_areas_near_first"
rule = "LU.b"
margin = 8.0  # x = -14 lies 12 from the tie edge at x = -2: 20 - 12
[case.shapes]
Activ = [[-2.0, 0.0, 0.0, 2.0], [1.0, 0.0, 5.0, 2.0], [-14.0, 0.0, -3.0, 2.0]]
pSD = [[-2.2, -0.2, 0.0, 2.2]]
Cont = [[-1.08, 0.92, -0.92, 1.08]]

[[case]]
name = "lub_two_areas_far_first"
rule = "LU.b"
margin = 8.0  # as lub_two_areas_near_first
[case.shapes]
Activ = [[-14.0, 0.0, -3.0, 2.0], [1.0, 0.0, 5.0, 2.0], [-2.0, 0.0, 0.0, 2.0]]
pSD = [[-2.2, -0.2, 0.0, 2.2]]
Cont = [[-1.08, 0.92, -0.92, 1.08]]

# rule M1.e, a line from y = 0 and a 0.2 um neighbour above it
[[case]]
name = "m1e_width_0p30"
rule = "M1.e"
applies = false  # 0.30 is not wider than 0.30
[case.shapes]
Metal1 = [[0.0, 0.0, 5.0, 0.30], [1.0, 0.515, 4.0, 0.715]]

[[case]]
name = "m1e_width_0p305"
rule = "M1.e"
layer = "Metal1"
margin = -0.005  # space 0.52 - 0.305 = 0.215, run 3: 0.215 - 0.22
[case.shapes]
Metal1 = [[0.0, 0.0, 5.0, 0.305], [1.0, 0.52, 4.0, 0.72]]

[[case]]
name = "m1e_run_1p0"
rule = "M1.e"
applies = false  # run 1.0 is not more than 1.0
[case.shapes]
Metal1 = [[0.0, 0.0, 5.0, 0.305], [1.0, 0.52, 2.0, 0.72]]

[[case]]
name = "m1e_run_1p005"
rule = "M1.e"
layer = "Metal1"
margin = -0.005  # run 1.005, space 0.215: 0.215 - 0.22
[case.shapes]
Metal1 = [[0.0, 0.0, 5.0, 0.305], [1.0, 0.52, 2.005, 0.72]]

[[case]]
name = "m1e_space_0p22"
rule = "M1.e"
layer = "Metal1"
margin = 0.0  # space 0.525 - 0.305 = 0.22
[case.shapes]
Metal1 = [[0.0, 0.0, 5.0, 0.305], [1.0, 0.525, 4.0, 0.725]]

# U of two 0.305 um arms around a notch 0.215 wide and 2 deep
[[case]]
name = "m1e_notch"
rule = "M1.e"
layer = "Metal1"
margin = -0.005  # notch 0.52 - 0.305 = 0.215, run 2.5 - 0.5 = 2: 0.215 - 0.22
[case.shapes]
Metal1 = [[0.0, 0.0, 0.305, 2.5], [0.52, 0.0, 0.825, 2.5], [0.0, 0.0, 0.825, 0.5]]

# a 0.2 um line ending in a 2 x 2.2 pad, the neighbour facing only the line
[[case]]
name = "m1e_wide_part_away"
rule = "M1.e"
applies = false  # the part at space 0.215 is 0.2 wide, the pad is 0.5 from the neighbour's end over 0.2
[case.shapes]
Metal1 = [[0.0, 0.0, 4.0, 0.2], [4.0, -1.0, 6.0, 1.2], [0.0, 0.415, 3.5, 0.615]]

# two neighbours at unequal spaces, the nearer listed first and last
[[case]]
name = "m1e_near_pairs_small_first"
rule = "M1.e"
layer = "Metal1"
margin = 0.010  # above 0.535 - 0.305 = 0.23 (+0.01), below 0 - (-0.25) = 0.25 (+0.03)
[case.shapes]
Metal1 = [[0.0, 0.535, 5.0, 0.735], [0.0, 0.0, 5.0, 0.305], [0.0, -0.45, 5.0, -0.25]]

[[case]]
name = "m1e_near_pairs_small_last"
rule = "M1.e"
layer = "Metal1"
margin = 0.010  # as m1e_near_pairs_small_first
[case.shapes]
Metal1 = [[0.0, -0.45, 5.0, -0.25], [0.0, 0.0, 5.0, 0.305], [0.0, 0.535, 5.0, 0.735]]

# rule M1.f, a 20 um long line from y = 0 and a 0.2 um neighbour from x = 5
[[case]]
name = "m1f_width_10p0"
rule = "M1.f"
applies = false  # 10.0 is not wider than 10.0
[case.shapes]
Metal1 = [[0.0, 0.0, 20.0, 10.0], [5.0, 10.595, 20.0, 10.795]]

[[case]]
name = "m1f_width_10p005"
rule = "M1.f"
layer = "Metal1"
margin = -0.005  # space 10.6 - 10.005 = 0.595, run 15: 0.595 - 0.6
[case.shapes]
Metal1 = [[0.0, 0.0, 20.0, 10.005], [5.0, 10.6, 20.0, 10.8]]

[[case]]
name = "m1f_width_10p005_m1e"
rule = "M1.e"
layer = "Metal1"
margin = 0.375  # the same pair under rule M1.e: 0.595 - 0.22
[case.shapes]
Metal1 = [[0.0, 0.0, 20.0, 10.005], [5.0, 10.6, 20.0, 10.8]]

[[case]]
name = "m1f_run_10p0"
rule = "M1.f"
applies = false  # run 15 - 5 = 10.0 is not more than 10.0
[case.shapes]
Metal1 = [[0.0, 0.0, 20.0, 10.005], [5.0, 10.6, 15.0, 10.8]]

[[case]]
name = "m1f_run_10p005"
rule = "M1.f"
layer = "Metal1"
margin = -0.005  # run 10.005, space 0.595: 0.595 - 0.6
[case.shapes]
Metal1 = [[0.0, 0.0, 20.0, 10.005], [5.0, 10.6, 15.005, 10.8]]

[[case]]
name = "m1f_space_0p60"
rule = "M1.f"
layer = "Metal1"
margin = 0.0  # space 10.605 - 10.005 = 0.6
[case.shapes]
Metal1 = [[0.0, 0.0, 20.0, 10.005], [5.0, 10.605, 20.0, 10.805]]

# rule Mn.e, as rule M1.e
[[case]]
name = "mne_width_0p39"
rule = "Mn.e"
applies = false  # 0.39 is not wider than 0.39
[case.shapes]
Metal2 = [[0.0, 0.0, 5.0, 0.39], [1.0, 0.625, 4.0, 0.825]]

[[case]]
name = "mne_width_0p395"
rule = "Mn.e"
layer = "Metal2"
margin = -0.005  # space 0.63 - 0.395 = 0.235, run 3: 0.235 - 0.24
[case.shapes]
Metal2 = [[0.0, 0.0, 5.0, 0.395], [1.0, 0.63, 4.0, 0.83]]

[[case]]
name = "mne_run_1p0"
rule = "Mn.e"
applies = false  # run 1.0 is not more than 1.0
[case.shapes]
Metal2 = [[0.0, 0.0, 5.0, 0.395], [1.0, 0.63, 2.0, 0.83]]

[[case]]
name = "mne_run_1p005"
rule = "Mn.e"
layer = "Metal2"
margin = -0.005  # run 1.005, space 0.235: 0.235 - 0.24
[case.shapes]
Metal2 = [[0.0, 0.0, 5.0, 0.395], [1.0, 0.63, 2.005, 0.83]]

[[case]]
name = "mne_space_0p24"
rule = "Mn.e"
layer = "Metal2"
margin = 0.0  # space 0.635 - 0.395 = 0.24
[case.shapes]
Metal2 = [[0.0, 0.0, 5.0, 0.395], [1.0, 0.635, 4.0, 0.835]]

[[case]]
name = "mne_metal3"
rule = "Mn.e"
layer = "Metal3"
margin = -0.005  # as mne_width_0p395
[case.shapes]
Metal3 = [[0.0, 0.0, 5.0, 0.395], [1.0, 0.63, 4.0, 0.83]]

[[case]]
name = "mne_metal4"
rule = "Mn.e"
layer = "Metal4"
margin = -0.005  # as mne_width_0p395
[case.shapes]
Metal4 = [[0.0, 0.0, 5.0, 0.395], [1.0, 0.63, 4.0, 0.83]]

[[case]]
name = "mne_metal5"
rule = "Mn.e"
layer = "Metal5"
margin = -0.005  # as mne_width_0p395
[case.shapes]
Metal5 = [[0.0, 0.0, 5.0, 0.395], [1.0, 0.63, 4.0, 0.83]]

# two neighbours, both too close, the nearer listed first and last
[[case]]
name = "mne_violating_pairs_small_first"
rule = "Mn.e"
layer = "Metal3"
margin = -0.015  # above 0.62 - 0.395 = 0.225 (-0.015), below 0.235 (-0.005)
[case.shapes]
Metal3 = [[0.0, 0.62, 5.0, 0.82], [0.0, 0.0, 5.0, 0.395], [0.0, -0.435, 5.0, -0.235]]

[[case]]
name = "mne_violating_pairs_small_last"
rule = "Mn.e"
layer = "Metal3"
margin = -0.015  # as mne_violating_pairs_small_first
[case.shapes]
Metal3 = [[0.0, -0.435, 5.0, -0.235], [0.0, 0.0, 5.0, 0.395], [0.0, 0.62, 5.0, 0.82]]

# rule Mn.f, as rule M1.f, on each layer in turn
[[case]]
name = "mnf_width_10p0"
rule = "Mn.f"
applies = false  # 10.0 is not wider than 10.0
[case.shapes]
Metal2 = [[0.0, 0.0, 20.0, 10.0], [5.0, 10.595, 20.0, 10.795]]

[[case]]
name = "mnf_width_10p005"
rule = "Mn.f"
layer = "Metal3"
margin = -0.005  # space 10.6 - 10.005 = 0.595, run 15: 0.595 - 0.6
[case.shapes]
Metal3 = [[0.0, 0.0, 20.0, 10.005], [5.0, 10.6, 20.0, 10.8]]

[[case]]
name = "mnf_run_10p0"
rule = "Mn.f"
applies = false  # run 10.0 is not more than 10.0
[case.shapes]
Metal4 = [[0.0, 0.0, 20.0, 10.005], [5.0, 10.6, 15.0, 10.8]]

[[case]]
name = "mnf_run_10p005"
rule = "Mn.f"
layer = "Metal5"
margin = -0.005  # run 10.005, space 0.595: 0.595 - 0.6
[case.shapes]
Metal5 = [[0.0, 0.0, 20.0, 10.005], [5.0, 10.6, 15.005, 10.8]]

[[case]]
name = "mnf_space_0p60"
rule = "Mn.f"
layer = "Metal2"
margin = 0.0  # space 10.605 - 10.005 = 0.6
[case.shapes]
Metal2 = [[0.0, 0.0, 20.0, 10.005], [5.0, 10.605, 20.0, 10.805]]

# rule TM2.bR, a 100 um long line from y = 0 and a 2 um neighbour from x = 10
[[case]]
name = "tm2_width_5p0"
rule = "TM2.bR"
applies = false  # 5.0 is not wider than 5.0
[case.shapes]
TopMetal2 = [[0.0, 0.0, 100.0, 5.0], [10.0, 9.995, 90.0, 11.995]]

[[case]]
name = "tm2_width_5p005"
rule = "TM2.bR"
layer = "TopMetal2"
margin = -0.005  # space 10 - 5.005 = 4.995, run 80: 4.995 - 5
[case.shapes]
TopMetal2 = [[0.0, 0.0, 100.0, 5.005], [10.0, 10.0, 90.0, 12.0]]

[[case]]
name = "tm2_run_50p0"
rule = "TM2.bR"
applies = false  # run 60 - 10 = 50.0 is not more than 50.0
[case.shapes]
TopMetal2 = [[0.0, 0.0, 100.0, 5.005], [10.0, 10.0, 60.0, 12.0]]

[[case]]
name = "tm2_run_50p005"
rule = "TM2.bR"
layer = "TopMetal2"
margin = -0.005  # run 50.005, space 4.995: 4.995 - 5
[case.shapes]
TopMetal2 = [[0.0, 0.0, 100.0, 5.005], [10.0, 10.0, 60.005, 12.0]]

[[case]]
name = "tm2_space_5p0"
rule = "TM2.bR"
layer = "TopMetal2"
margin = 0.0  # space 10.005 - 5.005 = 5
[case.shapes]
TopMetal2 = [[0.0, 0.0, 100.0, 5.005], [10.0, 10.005, 90.0, 12.005]]

# a 45-degree edge is never decided, near other metal or not
[[case]]
name = "m1_diagonal_edge"
rule = "M1.e"
error = "neither horizontal nor vertical"
[case.shapes]
Metal1 = [[3.0, 0.0, 8.0, 0.305]]
[case.polygons]
Metal1 = [[[0.0, 0.0], [2.0, 0.0], [2.0, 1.0], [1.0, 2.0], [0.0, 2.0]]]

[[case]]
name = "tm2_diagonal_edge"
rule = "TM2.bR"
error = "neither horizontal nor vertical"
[case.polygons]
TopMetal2 = [[[0.0, 0.0], [4.0, 0.0], [6.0, 2.0], [6.0, 6.0], [0.0, 6.0]]]
