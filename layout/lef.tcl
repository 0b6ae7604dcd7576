set cell $::env(CELL)
gds read build/gds/$cell.gds
load $cell
select top cell
port makeall
lef write build/lef/$cell.lef -hide
quit -noprompt
