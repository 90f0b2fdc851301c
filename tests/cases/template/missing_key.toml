# The site table without its height
[site]
name = "unithd"
width = 0.46
