# Stand-in for the antenna deck that ends with half a report
File.write($report, "<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>\n <categories>\n")
