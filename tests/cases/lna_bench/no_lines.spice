* no lines
