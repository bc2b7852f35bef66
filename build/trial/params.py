import klayout.db as db
import pya
lib = db.Library.library_by_name("SG13_dev")
print(lib)
for name in ["npn13G2","rsil","rppd","rhigh","ptap1","ntap1"]:
    d = lib.layout().pcell_declaration(name)
    print("==", name)
    for p in d.get_parameters():
        print("  ", p.name, repr(p.default), p.description)
