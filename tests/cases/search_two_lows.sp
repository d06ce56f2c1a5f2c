search band with two lower ends
.control
let low = 60e6
let low = 30e6
let high = 480e6
let steps = 7
.endc
.end
