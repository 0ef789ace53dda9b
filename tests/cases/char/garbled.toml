# An unterminated table header
[[corner
name = "tt"
