<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>Otadia PCell library</description>
 <category>pymacros</category>
 <autorun>true</autorun>
 <autorun-early>false</autorun-early>
 <show-in-menu>false</show-in-menu>
 <interpreter>python</interpreter>
 <text>
# Autorun (KLAYOUT_PATH convention): put this checkout's python/ folder on
# KLAYOUT_PATH and the Otadia library registers beside SG13_dev.
import os
import sys
sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..'))
import otadia
otadia.register()
</text>
</klayout-macro>
