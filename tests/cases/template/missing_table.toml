# A complete site table and nothing after it
[site]
name = "unithd"
width = 0.46
height = 2.72
