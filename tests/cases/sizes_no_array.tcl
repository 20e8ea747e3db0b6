set sizes "M1.wf 2.0"
