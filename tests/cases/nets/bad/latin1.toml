# réseau sans nom
[victim]
name = "victim"
