namespace eval cirpave {}
