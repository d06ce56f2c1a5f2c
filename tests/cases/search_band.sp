search band
.control
let low = 60e6
let high = 480e6
let steps = 7
.endc
.end
