# A limits file with corners and no [[spec]] rows
kind = "analog"

[[corner]]
name = "tt"
