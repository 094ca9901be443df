# LEF ABSTRACT
# Every label of the top cell becomes a port, and everything else inside is hidden as obstruction.
gds read build/layout/faltrim.gds
load faltrim
select top cell
port makeall
lef write build/layout/faltrim.lef -hide
quit -noprompt
