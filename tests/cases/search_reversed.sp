search band with its ends swapped
.control
let low = 480e6
let high = 60e6
let steps = 7
.endc
.end
