* a deck whose run left no log
.end
