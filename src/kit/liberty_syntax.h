#pragma once

#include <filesystem>
#include <set>
#include <string>
#include <vector>

namespace cuvol::liberty {

// one attribute as written, tokens keep their quotes so a header can be copied verbatim
struct Attribute {
    std::string name;
    std::vector<std::string> values;
    bool complex = false;
    int line = 0;

    std::string value() const;
    std::string unquoted() const;
    double number() const;
};

struct Group {
    std::string type;
    std::vector<std::string> names;
    std::vector<Attribute> attributes;
    std::vector<Group> groups;
    int line = 0;

    std::string name() const;
    const Attribute* attribute(const std::string& name) const;
    std::vector<const Group*> children(const std::string& type) const;
    const Group* child(const std::string& type, const std::string& name) const;
};

Group parse(const std::string& text, const std::string& source);
Group parse(const std::string& text, const std::string& source, const std::set<std::string>& dropped);
std::string read_text(const std::filesystem::path& path);
std::vector<double> numbers(const Attribute& attribute);
std::vector<std::vector<double>> rows(const Attribute& attribute);

}
