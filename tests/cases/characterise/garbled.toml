# hand-written garbled settings
corners = ["lay_tt_025C_1v80"
slews_ns = 
