[[spec]]
name = "gain"
figure
