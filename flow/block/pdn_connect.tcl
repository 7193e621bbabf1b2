# global_connect skips dont_touch instances, so the mark is lifted while pdngen ties
# the rails and set again in POST_PDN_TCL
unset_dont_touch [get_cells -quiet -filter "ref_name =~ wufas__*" *]
