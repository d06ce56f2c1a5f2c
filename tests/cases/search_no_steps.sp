search band without a step count
.control
let low = 60e6
let high = 480e6
.endc
.end
