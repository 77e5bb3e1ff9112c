# Arrays without blanks after their commas

[[spec]]
name = "fc_lowest_mismatch"
figure = "tune.fc_lowest_hz"
corners = ["tt_027C_0v80","ss_n40C_0v72","ff_085C_0v72"]
at = [0.72,0.88,]
