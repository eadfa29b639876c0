# A recipe line without its tab, which make rejects
BLOCKS := bitcell clock_gen
bench: netlists
    true
