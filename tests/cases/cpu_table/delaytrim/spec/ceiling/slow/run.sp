ceiling
.end
