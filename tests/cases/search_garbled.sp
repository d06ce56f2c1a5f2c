search band with a garbled upper end
.control
let low = 60e6
let high = 480MHz
let steps = 7
.endc
.end
