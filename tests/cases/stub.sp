* accrue stub {label}
.param value=0 steps=1
.control
* wait {wait}
* touch {touch}
* fail {fail}
*> point value
print {p}_value
*< point
.endc
.end
