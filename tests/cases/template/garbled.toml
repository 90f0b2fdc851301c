# A unit after a number is not TOML, so this file does not parse
[site]
name = "unithd"
width = 0.46 um
height = 2.72
