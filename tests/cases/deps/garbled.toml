[project]
name = "x"
dependencies = ["gdstk>=0.9"
