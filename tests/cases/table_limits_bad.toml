# A limits file with a line the table writer cannot parse (min is no number).
[[spec]]
name = "x"
min = four
