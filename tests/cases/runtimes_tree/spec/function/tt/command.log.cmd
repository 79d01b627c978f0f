cd here && run
