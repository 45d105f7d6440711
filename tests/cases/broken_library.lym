<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>Deliberate test bug: a PCell library that fails at start-up</description>
 <autorun>true</autorun>
 <interpreter>python</interpreter>
 <text>raise RuntimeError("test library refuses to load")
</text>
</klayout-macro>
